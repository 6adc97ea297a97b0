.subckt clamp VOUT VSNS GND

* SENSE STACK
* Each PMOS diode sits in its own n-well tied to its source, to avoid body effect.
* Junctions are estimated at 0.29 um of contacted diffusion per side: as = ad = W * 0.29, ps = pd = 2 * (W + 0.29).
Xstack1 stack1 stack1 VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L sets onset, 3 uA at 4.5 V ff_hot
Xstack2 stack2 stack2 stack1 stack1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as stack1
Xstack3 stack3 stack3 stack2 stack2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as stack1
Xstack4 gate gate stack3 stack3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as stack1

* PULL-DOWN
Xpulldown gate GND GND sky130_fd_pr__res_high_po w=0.35 l=350 $ about 360 kOhm keeps the stack under 3 uA and the gate pole above crossover

* SHUNT
* The junction estimate gives each of the twenty 20 um fingers its own source and drain, so it errs high.
Xshunt VOUT gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6 $ sinks 5 mA with 0.95 V on its gate at ss_cold

* WIRE LOAD
Cvout VOUT GND 50f
Cvsns VSNS GND 20f
Cstack1 stack1 GND 2f
Cstack2 stack2 GND 2f
Cstack3 stack3 GND 2f
Cgate gate GND 5f

.ends clamp
