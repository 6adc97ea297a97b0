.subckt speed_bank SLOW VDDC GND RFP WELLP DONP DOFFP RFN WELLN DONN DOFFN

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

.ends speed_bank

* Twelve comparator units in parallel with the comparator's own unit, enabled by FAST.
* Sense and reference devices switch together to hold each sense pair's density.
.subckt speed_leg RF VDDC WELL DON DOFF FAST GND
XMPR NA NA VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=11 ps=11
XMRR NA FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Slow mode ties NA to VDDC, so the idle sense devices stay off while RF is near VOUT
XMSW NA FAST VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA VDDC NA VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=11.6 ps=11.6
XMPA DON NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=11 ps=11
XMLA DON FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.3 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPB DOFF NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=11 ps=11
XMLB DOFF FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.3 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends speed_leg
