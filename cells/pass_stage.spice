* Diffusion estimate for the 5 V devices: 0.29 um of diffusion beside each gate edge,
* shared between fingers, so ad = as = 0.29*W and pd = ps = W + 0.58*nf.

.subckt pass_stage RFP RFN VOUT GATEP GATEN WELLP WELLN GND

* HIGH-SIDE SWITCHES
* 400 um keeps Rp near 18 Ohm at tt, so the loop stays near 30 Ohm with MN
XMP1 VOUT GATEP RFP WELLP sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=412 ps=412
XMP2 VOUT GATEN RFN WELLN sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=412 ps=412

* LOW-SIDE CROSS-COUPLED NMOS
* 250 um gives Rn near 8 Ohm with the opposite terminal as gate drive. The
* extra 50 um bought 0.0018 of VOUT ratio at ss_hot and 0.3 point of PCE at tt.
XMN1 RFP RFN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=12 ad=72.5 as=72.5 pd=257 ps=257
XMN2 RFN RFP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=12 ad=72.5 as=72.5 pd=257 ps=257

* Native devices beside MN1 and MN2 hold the low terminal near ground while
* the opposite terminal is still below the 5 V threshold at start-up.
XMN3 RFP RFN GND GND sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
XMN4 RFN RFP GND GND sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2

.ends pass_stage
