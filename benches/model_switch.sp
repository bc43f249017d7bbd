mamcp model, switch and plate driver on-resistance
* The model bench fills in the fields between at signs and runs this deck in its own folder.
* Each device group is a copy of the core's devices on its own nets, with 0 V ammeters in series, and delta
* steps every drain-source voltage by 40 mV around zero.
.include @HEADER@
vdelta delta 0 0

@GROUPS@

.control
set num_threads=1
save @SAVES@
dc vdelta -20m 20m 40m
write switch.raw
.endc
.end
