.subckt abarect RFP RFN VOUT GND SLOW
Xcore RFP RFN VOUT VOUT GND SLOW rect_core
Xclamp VOUT VOUT GND clamp
.ends abarect
