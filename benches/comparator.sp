* abarect gate comparators in the core, fast mode: thresholds, delays and supply charge

.include ../cells/rect_core.spice

.param slow = 0
.include comparator.inc

.end
