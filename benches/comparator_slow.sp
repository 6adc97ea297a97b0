* abarect gate comparator, slow mode: static thresholds, delays and idle current

.include ../cells/gate_comparator.spice
.include ../cells/speed_bank.spice

.param slow = 1
.include comparator.inc

.end
