.subckt speed_bank SLOW VDDC GND RFP WELLP DONP DOFFP RFN WELLN DONN DOFFN START

* SLOW INPUT
* Weak pull-down leaves an open pin in fast mode. The first inverter trips near 1 V
* so that 1.8 V logic and VOUT-level logic both select slow mode.
XMPD SLOW VDDC PD1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPD2 PD1 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMS1N FAST0 SLOW GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMS1P FAST0 SLOW VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMS2N SLOWB FAST0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMS2P SLOWB FAST0 VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2 ps=2
XMS3N FAST SLOWB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMS3P FAST SLOWB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2 ps=2

* FAST LEGS
XLEGP RFP VDDC WELLP DONP DOFFP FAST GND speed_leg
XLEGN RFN VDDC WELLN DONN DOFFN FAST GND speed_leg

* START-UP SIGNAL
* START follows the terminal peaks while VDDC is low and is released near 1.4 V
* of VDDC at ss_cold. CHARGE holds the peak, so in steady state XMUS is off (CHARGE stays
* below VDDC) and nothing flows. XMUS sits in its own n-well on CHARGE, because
* a drain in a switch well would be left above the well when the terminal falls.
XMUP RFP RFP CHARGE GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMUN RFN RFN CHARGE GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMUS START VDDC CHARGE CHARGE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* XMUD pulls START down once XMUS turns off. At L 20 START lingered near 1.0 V
* on the drawn core at ff_hot, half-holding the driver, and start-up stalled.
XMUD START VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.4 ps=1.4
* At ff and 85 C the charge diodes conduct backwards at zero bias, so CHARGE falls
* with the terminal. A native diode lets START fall with it, ahead of XMUS's drain
* junction, which had stood 0.6 V forward of its well.
XMUC START START CHARGE GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends speed_bank

.subckt speed_leg RF VDDC WELL DON DOFF FAST GND

* REFERENCE
* A quarter-density reference keeps the control current low. The sense devices
* below carry eight and sixteen times its width.
XMPR NA NA VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMRR1 NA FAST NR1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR2 NR1 FAST NR2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR3 NR2 FAST NR3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR4 NR3 FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Slow mode ties NA to VDDC, so the idle sense devices stay off while RF is near VOUT
XMSW NA FAST VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* The 30 um of sense gate swings with RF, so NA needs 0.6 pF to hold within a few mV
XMCA VDDC NA VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SENSE
* Every sense finger is 1.25 um like the reference's, as drawn. A wider finger has
* a lower threshold, which moved Von and Voff by about 40 mV.
XMPA DON NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=8 ad=2.9 as=2.9 pd=14.64 ps=14.64
* Von near -38 mV at tt. A weaker load trips earlier, which bought VOUT ratio at
* ss and 85 C for about 3 uA of control current.
XMLA1 DON FAST LA GND sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=12 ad=0.42 as=0.42 pd=3.48 ps=3.48
XMLA2 LA FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=12 ad=0.42 as=0.42 pd=3.48 ps=3.48
* The turn-off sense runs at twice the turn-on current, because its delay sets the
* reverse charge. Its load puts Voff near 78 mV at tt.
XMPB DOFF NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=16 ad=5.8 as=5.8 pd=29.28 ps=29.28
XMLB DOFF FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=3.45 ad=0.49 as=0.49 pd=3.9 ps=3.9

.ends speed_leg
