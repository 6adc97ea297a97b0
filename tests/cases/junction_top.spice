* Junction generator test netlist: top cell. Not generated; read by tests/test_junctions.py.
.include junction_leaf.spice

.SUBCKT chip RFP VOUT GND
* switch from RFP to VOUT with its well on the internal net WELLP
Xsw RFP VOUT WELLP CTL sw_p
* well tie: a PMOS whose source is its own well
XWELL VOUT WELLP GND tie
XPD CTL gnd pull   $ pull-down of the control net
R1 CTL GND 1k
C1 VOUT GND 1p
.ENDS chip

.subckt tie a w gnd
XMT a a w w sky130_fd_pr__pfet_01v8 w=1 l=1 ; inline comment
.ends tie
