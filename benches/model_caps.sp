mamcp model, MIM unit capacitance
* The model bench fills in the fields between at signs and runs this deck in its own folder.
* Each unit size of the core is charged by a 1 us ramp, so its current reads its capacitance.
.include @HEADER@

@UNITS@

.control
set num_threads=1
save @SAVES@
tran 10n 1u
write caps.raw
.endc
.end
