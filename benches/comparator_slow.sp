* abarect gate comparators in the core, slow mode: thresholds, delays and supply charge

.include ../cells/rect_core.spice

.param slow = 1
.include comparator.inc

.end
