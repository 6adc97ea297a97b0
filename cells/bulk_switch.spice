* XMB3's body is the substrate. ngspice takes GND as node 0 anyway, and LVS
* needs it declared global to join it to the core's GND.
.global GND

.subckt bulk_switch RF VOUT WELL

* CROSS-GATED WELL SELECT
* 20 um charges the 400 um switch well within a few ns of either side taking over
XMB1 WELL VOUT RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
XMB2 WELL RF VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2

* START-UP PATH
* A native diode from RF lifts the well before RF clears VOUT by a PMOS threshold,
* because the floating well would otherwise lag the terminal by 0.4 V or more.
* 16 um holds the lag under 0.3 V in the first cycles at ss_cold.
XMB3 RF RF WELL GND sky130_fd_pr__nfet_05v0_nvt w=16 l=0.9 nf=2 ad=2.32 as=3.48 pd=18.6 ps=26.4

* WELL DIODE
* Below a PMOS threshold of VOUT nothing holds the well up to VOUT, and at
* ff_hot XMB3's leakage into the low terminal took it 0.48 V below VOUT in the
* slow start-up. In steady state the well is never below VOUT, so XMB5 carries
* only leakage from the well into VOUT.
XMB5 VOUT VOUT WELL GND sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bulk_switch
