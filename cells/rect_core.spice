.include pass_stage.spice
.subckt rect_core RFP RFN VOUT VDDC GND SLOW
X1 RFP RFN VOUT GND pass_stage
.ends rect_core
