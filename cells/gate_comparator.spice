.subckt gate_comparator RF VDDC WELL GATE DON DOFF GND

* REFERENCE LEG
* Slow-mode unit. The fast legs in speed_bank add twelve units in fast mode. Its
* series stacks scale unlike the legs' single devices, so slow-mode offsets differ.
XMPR NA NA VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* About 2 MOhm of triode NMOS sets 1 uA; the model bins stop at 20 um of length
XMRR1 NA VDDC NR1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR2 NR1 VDDC NR2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR3 NR2 VDDC NR3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR4 NR3 VDDC NR4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR5 NR4 VDDC NR5 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR6 NR5 VDDC NR6 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR7 NR6 VDDC NR7 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR8 NR7 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Bypass on the reference against charge kicked in by the sense gates
XMCA VDDC NA VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.5 as=1.5 pd=6.6 ps=6.6

* TURN-ON SENSE
* Triode load sized so the sense current crosses the squaring threshold just above VOUT
XMPA DON NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLA1 DON VDDC LA1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLA2 LA1 VDDC LA2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLA3 LA2 VDDC LA3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLA4 LA3 VDDC LA4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLA5 LA4 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4

* TURN-OFF SENSE
* Lower load resistance moves the trip to a switch drop near 95 mV (Voff), which
* covers most of the 2.5 ns from sense to gate at the 0.09 V/ns fall of the drop
XMPB DOFF NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLB1 DOFF VDDC LB1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLB2 LB1 VDDC LB2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLB3 LB2 VDDC LB3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLB4 LB3 VDDC LB4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLB5 LB4 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4

* INPUT SQUARING
* Strong pull-downs set the first thresholds near 1 V to shorten the sense swing
XMI1N AB DON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMI1P AB DON VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI2N A AB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI2P A AB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMI3N BB DOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMI3P BB DOFF VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI4N B BB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI4P B BB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* AC rises only once A has fallen. The ready latch is set from it, because setting
* it from AB while A still lingers high on a slow edge pulses the gate latch.
XMI5N AC A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI5P AC A VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* READY LATCH
* Set while the terminal is below VOUT, cleared once the closed switch shows a drop
* above Voff. Turn-on waits for it, so a switch opened early cannot close again in
* the same half cycle, and turn-off is armed only after the switch has closed.
* RDY = not(B and G, or RDYB)
XMR1N RDY B R0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMR0N R0 G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMR2N RDY RDYB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMR1P R1 B VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMR0P R1 G VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMR2P RDY RDYB R1 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* RDYB = not(AC or RDY)
XMR3N RDYB AC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMR4N RDYB RDY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMR3P R2 AC VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMR4P RDYB RDY R2 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* GATE LATCH
* GB = not(A and RDY, or G)
XMG1N GB A G1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG2N G1 RDY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG3N GB G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMG1P G2 G VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG2P GB A G2 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG3P GB RDY G2 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* G = not(BB and RDYB, or AB, or GB)
XMG4N G BB G3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG5N G3 RDYB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG6N G AB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMG7N G GB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMG4P G4 AB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMG5P G5 GB G4 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMG6P G BB G5 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMG7P G RDYB G5 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* DRIVER
* Taper of about four into 0.55 pF of switch gate
XMD1N D1 G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMD1P D1 G VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMD2N D2 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=8.6 ps=8.6
XMD2P D2 D1 VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.6 as=4.6 pd=17.2 ps=17.2
XMD3N GATE D2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=31.2 ps=31.2
* The last two PMOS sit in the switch well, because the switch gate couples above
* VDDC and drags D2 up through the output stage
XMD3P GATE D2 VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=17.4 as=17.4 pd=62.3 ps=62.3

.ends gate_comparator
