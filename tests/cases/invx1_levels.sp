inverter levels
.include {card}
.include cell.sp
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0
va a 0 0
x1 vss vdd a y INVx1_ASAP7_75t_R
.control
op
echo LEVEL low $&v(y)
alter va dc = 0.7
op
echo LEVEL high $&v(y)
quit 0
.endc
.end
