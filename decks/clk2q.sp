* clock-to-output of <<CELL>>, a write of 1 then a write of 0 per point
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> sl=<<SLEW0>> cl=<<LOAD0>>
.param c0=<<CLOCK_IDLE>> c1=<<CLOCK_ACTIVE>>
.param tr={sl/0.8} tf=<<FAST_RAMP>> tw={<<SETTLE_BASE>> + <<SETTLE_PER_FARAD>>*cl}
.param t1={tw} t2={t1+tf+tw} t3={t2+tf+tw} t4={t3+tr+tw} t5={t4+tf+tw}
.param td1={t2+tf+tw/2} td2={t4+tf+tw/2}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {c0} {t1} {c0} {t1+tf} {c1} {t2} {c1} {t2+tf} {c0} {t3} {c0}
+ {t3+tr} {c1} {t4} {c1} {t4+tf} {c0} {t5} {c0} {t5+tr} {c1})
vd d 0 pwl(0 0 {td1} 0 {td1+tf} {vdd} {td2} {vdd} {td2+tf} 0)
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}
.save v(clk) v(out)

* the default chgtol (1e-14 C) is far above the charge of a 7 nm device, so the truncation error
* would never limit the step; at this chgtol the step follows the edges and grows while the cell settles
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>>

.control
set filetype=binary
set appendwrite
foreach sl <<SLEWS>>
  foreach cl <<LOADS>>
    alterparam sl = $sl
    alterparam cl = $cl
    reset
    * tran takes the stop with six digits, so the run goes on 1 ps past the last window
    let stop = 6*(<<SETTLE_BASE>> + <<SETTLE_PER_FARAD>>*$cl) + 3*<<FAST_RAMP>> + 2.5*$sl + 1e-12
    tran <<STEP>> $&stop 0 <<STEP>> uic
    write clk2q.raw v(clk) v(out)
    destroy all
  end
end
quit 0
.endc
.end
