* setup or hold trial of <<CELL>>: a write of the old value, then the data edges around the measured clock edge
* plan: <<PLAN>>
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param c0=<<CLOCK_IDLE>> c1=<<CLOCK_ACTIVE>> d0=<<DATA_OLD>> d1=<<DATA_NEW>>
.param trc=<<CLOCK_RAMP>> trd=<<DATA_RAMP>> tf=<<FAST_RAMP>> tw=<<SETTLE>>
.param early=<<EARLY>> late=<<LATE>>

* write the old value, then place the clock so that the earlier ramp starts tw after it
.param t1={tw} t2={t1+tf+tw} t0={t2+tf+tw}
.param tc={t0 + max(trc/2, early + trd/2)}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {c0} {t1} {c0} {t1+tf} {c1} {t2} {c1} {t2+tf} {c0} {tc-trc/2} {c0} {tc+trc/2} {c1})
vd d 0 pwl(0 {d0} {tc-early-trd/2} {d0} {tc-early+trd/2} {d1} {tc+late-trd/2} {d1} {tc+late+trd/2} {d0})
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}
.save v(clk) v(d) v(out)

* the default chgtol (1e-14 C) is far above the charge of a 7 nm device, so the truncation error
* would never limit the step; at this chgtol the step follows the edges and grows while the cell settles
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>>

.control
set filetype=binary
tran <<STEP>> <<STOP>> 0 <<STEP>> uic
write constraint.raw v(clk) v(d) v(out)
quit 0
.endc
.end
