* abarect gate comparator, fast mode: static thresholds, delays and idle current

.include ../cells/gate_comparator.spice
.include ../cells/speed_bank.spice

.param slow = 0
.include comparator.inc

.end
