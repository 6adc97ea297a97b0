* Junction generator test netlist: leaf cells. Not generated; included by junction_top.spice.
.subckt sw_p a b well ctl
XM1 a ctl b well
+ sky130_fd_pr__pfet_g5v0d10v5
* a comment between continuation lines
+ W = 10 L = 0.5 nf=2 mult={2*1}
.ends sw_p

.subckt pull dn GND params: wn=1
* two NMOS in series, the lower one written as an M element
XMN dn dn mid GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
Mx2 mid GND gnd 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XRES dn GND 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
