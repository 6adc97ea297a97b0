.include pass_stage.spice
.include gate_comparator.spice
.include speed_bank.spice
.include bulk_switch.spice

.subckt rect_core RFP RFN VOUT VDDC GND SLOW
XPASS RFP RFN VOUT GATEP GATEN WELLP WELLN GND pass_stage
XCMPP RFP VDDC WELLP GATEP DONP DOFFP GND START gate_comparator
XCMPN RFN VDDC WELLN GATEN DONN DOFFN GND START gate_comparator
XBANK SLOW VDDC GND RFP WELLP DONP DOFFP RFN WELLN DONN DOFFN START speed_bank
XBULKP RFP VOUT WELLP bulk_switch
XBULKN RFN VOUT WELLN bulk_switch
.ends rect_core
