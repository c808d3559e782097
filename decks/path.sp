* timed path <<PATH>> at <<CORNER>>
.include model.pm
.include cells.sp
.temp <<TEMP>>

vvdd vdd 0 <<VDD>>
vvss vss 0 0
<<SOURCES>>
<<INSTANCES>>
<<CAPACITORS>>
.save <<VECTORS>>

* the default chgtol (1e-14 C) is far above the charge of a 7 nm device, so the truncation error
* would never limit the step; at this chgtol the step follows the edges and grows while the cells settle
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>>

.control
set filetype=binary
tran <<STEP>> <<STOP>> 0 <<STEP>> uic
write path.raw <<VECTORS>>
quit 0
.endc
.end
