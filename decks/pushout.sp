* push-out of <<CELL>>: data at a written setup or hold, delay to the output by ngspice measures
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param c0=<<CLOCK_IDLE>> c1=<<CLOCK_ACTIVE>> d0=<<DATA_OLD>> d1=<<DATA_NEW>>
.param trc=<<CLOCK_RAMP>> trd=<<DATA_RAMP>> tf=<<FAST_RAMP>> tw=<<SETTLE>>

* write the old value, then the measured clock edge at tq and the data edges at ta and tb (50% points)
.param tq=<<CLOCK_AT>> ta=<<DATA_AT>> tb=<<LATE_AT>>

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {c0} {tw} {c0} {tw+tf} {c1} {2*tw+tf} {c1} {2*tw+2*tf} {c0} {tq-trc/2} {c0} {tq+trc/2} {c1})
vd d 0 pwl(0 {d0} {ta-trd/2} {d0} {ta+trd/2} {d1} {tb-trd/2} {d1} {tb+trd/2} {d0})
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}

.control
tran <<STEP>> <<RUN_STOP>> 0 <<STEP>> uic

* a measure that finds no crossing keeps the value set before it
let delay = -1
let settled = -1
let away = -1
meas tran delay trig v(<<TRIGGER>>) val=<<HALF>> <<TRIGGER_EDGE>>=<<TRIGGER_COUNT>> targ v(out) val=<<HALF>> td=<<WINDOW>> <<OUT_EDGE>>=LAST
meas tran final find v(out) at=<<STOP>>
meas tran settled when v(out)=<<NEAR>> td=<<WINDOW>> <<OUT_EDGE>>=1
if settled > 0
  meas tran away <<AWAY>> v(out) from=$&settled to=<<STOP>>
end
echo "pushout delay $&delay"
echo "pushout final $&final"
echo "pushout away $&away"
quit 0
.endc
.end
