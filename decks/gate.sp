* clock-gate trial of <<CELL>>: a cycle with the old enable, then the enable edges around the measured rising clock edge
* plan: <<PLAN>>
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param d0=<<DATA_OLD>> d1=<<DATA_NEW>>
.param trc=<<CLOCK_RAMP>> trd=<<DATA_RAMP>> tf=<<FAST_RAMP>> tw=<<SETTLE>>
.param early=<<EARLY>> late=<<LATE>> high=<<HIGH>>

* one cycle with the old enable, then the clock rises at tc and falls high later (50% points)
.param t1={tw} t2={t1+tf+tw} t0={t2+tf+tw}
.param tc={t0 + max(trc/2, early + trd/2)}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {t1} 0 {t1+tf} {vdd} {t2} {vdd} {t2+tf} 0 {tc-trc/2} 0 {tc+trc/2} {vdd}
+ {tc+high-trc/2} {vdd} {tc+high+trc/2} 0)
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
