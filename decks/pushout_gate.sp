* push-out of <<CELL>>: enable at a written setup or hold, gated clock by ngspice measures
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param d0=<<DATA_OLD>> d1=<<DATA_NEW>>
.param trc=<<CLOCK_RAMP>> trd=<<DATA_RAMP>> tf=<<FAST_RAMP>> tw=<<SETTLE>>

* one clock pulse with the old enable, then the measured rise at tq and the fall at tz,
* the enable edges at ta and tb (50% points)
.param tq=<<CLOCK_AT>> tz=<<FALL_AT>> ta=<<DATA_AT>> tb=<<LATE_AT>>

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {tw} 0 {tw+tf} {vdd} {2*tw+tf} {vdd} {2*tw+2*tf} 0 {tq-trc/2} 0 {tq+trc/2} {vdd}
+ {tz-trc/2} {vdd} {tz+trc/2} 0)
vd d 0 pwl(0 {d0} {ta-trd/2} {d0} {ta+trd/2} {d1} {tb-trd/2} {d1} {tb+trd/2} {d0})
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}

.control
tran <<STEP>> <<RUN_STOP>> 0 <<STEP>> uic

* a measure that finds no crossing keeps the value set before it
let rise = -1
let fall = -1
let reached = -1
let high = -1
let peak = -1
if <<ENABLED>>
  meas tran rise trig v(clk) val=<<HALF>> td=<<WINDOW>> rise=1 targ v(out) val=<<HALF>> td=<<WINDOW>> rise=LAST
  meas tran fall trig v(clk) val=<<HALF>> td=<<WINDOW>> fall=1 targ v(out) val=<<HALF>> td=<<WINDOW>> fall=LAST
  * the high level is watched from the first time the output comes near the rail until the clock starts to fall
  meas tran reached when v(out)=<<NEAR>> td=<<WINDOW>> rise=1
  if reached > 0
    if reached < <<FALL_START>>
      meas tran high min v(out) from=$&reached to=<<FALL_START>>
    end
  end
else
  meas tran peak max v(out) from=<<WINDOW>> to=<<STOP>>
end
echo "pushout rise $&rise"
echo "pushout fall $&fall"
echo "pushout high $&high"
echo "pushout peak $&peak"
quit 0
.endc
.end
