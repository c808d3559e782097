* combinational arc of <<CELL>>: the input rises, then falls, with the other inputs held, per point
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> sl=<<SLEW0>> cl=<<LOAD0>>
.param tr={sl/0.8} tw={<<SETTLE_BASE>> + <<SETTLE_PER_FARAD>>*cl}
.param t1={tw} t2={t1+tr+tw}

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}
.save v(in) v(out)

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
    let stop = 3*(<<SETTLE_BASE>> + <<SETTLE_PER_FARAD>>*$cl) + 2.5*$sl + 1e-12
    tran <<STEP>> $&stop 0 <<STEP>> uic
    write comb.raw v(in) v(out)
    destroy all
  end
end
quit 0
.endc
.end
