.subckt clamp VOUT VSNS GND
R1 VOUT GND 1e9
.ends clamp
