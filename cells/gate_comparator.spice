.subckt gate_comparator RF VDDC WELL GATE DON DOFF GND START

* REFERENCE LEG
* Slow-mode unit, always on. The fast legs in speed_bank carry about thirteen
* times its sense current in fast mode.
XMPR NA NA VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=2 ad=0.24 as=0.24 pd=2 ps=2
* About 2 MOhm of triode NMOS sets 1 uA, in pieces because the model bins stop at 20 um
XMRR1 NA VDDC NR1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR2 NR1 VDDC NR2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR3 NR2 VDDC NR3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR4 NR3 VDDC NR4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR5 NR4 VDDC NR5 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR6 NR5 VDDC NR6 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR7 NR6 VDDC NR7 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR8 NR7 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=18 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Bypass on the reference against charge kicked in by the sense gates. Its body is
* on VDDC, because a body on the switch well drags NA below ground at start-up.
XMCA VDDC NA VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.5 as=1.5 pd=6.6 ps=6.6

* TURN-ON SENSE
* Sense devices have 3.5 times the reference's width, so the slow unit's current
* is about a thirteenth of the fast legs'. The load sets slow-mode Von near -35 mV,
* so the closing switch cannot pull the terminal back through Von and chatter.
XMPA DON NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=2.94 l=0.5 nf=7 ad=0.85 as=0.85 pd=7 ps=7
XMLA1 DON VDDC LA1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMLA2 LA1 VDDC LA2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMLA3 LA2 VDDC LA3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMLA4 LA3 VDDC LA4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMLA5 LA4 VDDC LA5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMLA6 LA5 VDDC LA6 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMLA7 LA6 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78

* TURN-OFF SENSE
* Slow-mode Voff near 65 mV, below the 90 mV drop that a late slow-mode closure
* leaves, so turn-off is armed in every half cycle
XMPB DOFF NA RF WELL sky130_fd_pr__pfet_g5v0d10v5 w=2.94 l=0.5 nf=7 ad=0.85 as=0.85 pd=7 ps=7
XMLB1 DOFF VDDC LB1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=11 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMLB2 LB1 VDDC LB2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=11 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMLB3 LB2 VDDC LB3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=11 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMLB4 LB3 VDDC LB4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=11 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMLB5 LB4 VDDC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=11 ad=0.493 as=0.493 pd=3.98 ps=3.98

* INPUT SQUARING
* Strong pull-downs set the first thresholds near 1 V to shorten the sense swing
XMI1N AB DON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMI1P AB DON VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMI2N A AB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMI2P A AB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMI5N AC A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI5P AC A VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* BB drives the driver's turn-off stack directly. Its pull-up sits in the switch
* well, because the driver couples BB above VDDC at start-up.
XMI3N BB DOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMI3P BB DOFF VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMI4N B BB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI4P B BB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* CLOSURE SENSE
* CL rises once the switch gate is really down, past VDDC/2. Arming from the
* latch instead races the latch's own set after a late turn-on.
XMCLN CL GATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCLP CL GATE VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ARM LATCH
* The small NMOS on each PMOS stack node hold it at ground while the stack is
* off, because a floating node is coupled past VDDC in every cycle. Each one
* conducts only when the gate's output is low anyway.
* Turn-off is armed by a drop above Voff with the switch closed, and disarmed
* once the terminal is below VOUT. An armed switch cannot close again.
* ARMB = not(CL and B, or ARM)
XMA1N ARMB CL A1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA2N A1 B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA3N ARMB ARM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA1P A2 ARM VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA2P ARMB CL A2 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA3P ARMB B A2 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA6N A2 ARM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ARM = not(AC or ARMB)
XMA4N ARM AC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA5N ARM ARMB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA4P A3 AC VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMA5P ARM ARMB A3 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMA7N A3 AC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* GATE LATCH
* The reset from BB has strong pull-downs, so the latch flips before the driver
* stack starts to open the switch. A slow BB edge would otherwise hold the switch
* half open, where the rising drop feeds back into DOFF.
* GX = not(A and ARMB, or G). Its pull-ups sit in the switch well, because the
* driver couples GX above VDDC at start-up.
XMG1N GX A G1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG2N G1 ARMB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG3N GX G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMG1P G2 G VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG2P GX A G2 WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG3P GX ARMB G2 WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG8N G2 G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* G = not(AB, or GX, or ARM and BB)
XMG4N G AB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMG5N G GX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMG6N G BB G3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG7N G3 ARM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG4P G4 AB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG5P G5 GX G4 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG6P G BB G5 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG7P G ARM G5 VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMG9N G4 AB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMG10N G5 GX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* DRIVER
* DRV = not(GX, or ARM and BB). An armed turn-off reaches the switch gate in
* two stages from BB, ahead of the latch, which follows in parallel.
XMD1N DRV BB D1 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMD2N D1 ARM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMD3N DRV GX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.6 ps=6.6
* The switch gate couples DRV above VDDC through the output stage, so the
* pull-ups sit in the switch well
XMD1P D2 GX VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMD2P DRV ARM D2 WELL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMD3P DRV BB D2 WELL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMD5N D2 GX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD4N GATE DRV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMD4P GATE DRV VDDC WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16

* START-UP HOLDS
* While START is high, the sense outputs are held at ground and the switch gate
* at VDDC, so the switch starts as a diode. The sense PMOS would otherwise leave
* DON and DOFF a threshold above NA after the terminal falls, and the terminal
* couples the idle gate below ground.
XMHA DON START GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHB DOFF START GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHG VDDC START GATE GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* D2 and G2 float while the logic is too weak to hold them, and the falling
* well pulls their drain junctions below ground
XMHD D2 START GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHL G2 START GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* SENSE CLAMPS
* A native diode from each sense output to VDDC lets DON and DOFF fall with
* VDDC once the terminal drops, so they never stand above the well. Its long
* channel keeps the leak at zero bias near 7 nA at tt, under a mV of Von.
XMCN DON DON VDDC GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCF DOFF DOFF VDDC GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* LOGIC CLAMPS
* ARM and G are coupled 0.3 to 0.4 V over VDDC in the first cycles, while VDDC
* is near 0 V and START is still too low to hold them. Long channels keep the
* zero-bias leak into them far below a uA.
XMCLA ARM ARM VDDC GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLG G G VDDC GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* STACK KEEPERS
* The inner node of each NMOS stack is held at ground while the upper device is
* off. Left floating, it takes the channel charge of the lower device as that
* one turns off, and goes half a volt below ground.
XMKA1 A1 GATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKG1 G1 AB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* The keepers under the BB stacks take DOFF, which rises an inverter delay
* before BB falls. Gated by B, they were still at 0.7 V when BB reached ground.
XMKG3 G3 DOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKD1 D1 DOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends gate_comparator
