* {cell} delay, slew and input charge against .measure
.param slew=20p load=1f
.include {card}
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 pulse(0 {vdd} 300p {{slew/0.8}} {{slew/0.8}} 1n 4n)
xinv vss vdd a y {cell}
cload y 0 {{load}}
.ic v(y)={vdd}
.temp 25

.control
set filetype=binary
set appendwrite
save v(a) v(y) i(vin)
foreach slew {slews}
  foreach load {loads}
    alterparam slew = $slew
    alterparam load = $load
    reset
    tran 1p 2.6n 0 {max_step} uic
    meas tran dfall trig v(a) val={mid} td={rise_after} rise=1 targ v(y) val={mid} td={rise_after} fall=1
    meas tran drise trig v(a) val={mid} td={fall_after} fall=1 targ v(y) val={mid} td={fall_after} rise=1
    meas tran sfall trig v(y) val={high} td={rise_after} fall=1 targ v(y) val={low} td={rise_after} fall=1
    meas tran srise trig v(y) val={low} td={fall_after} rise=1 targ v(y) val={high} td={fall_after} rise=1
    meas tran qin integ i(vin) from={q0} to={q1}
    echo result $slew $load $&dfall $&drise $&sfall $&srise $&qin
    write inv.raw v(a) v(y) i(vin)
    destroy all
  end
end
.endc
.end
