* the monitor's own netlists above the leaf cells, and the bench drivers
.include ../spice/slice.spice
.include ../spice/comparator_array.spice
.include ../spice/droop_monitor.spice
.include drivers.spice
