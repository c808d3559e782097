* input capacitance of <<CELL>> pin <<PIN>>, charge over swing on the second pulse
.include model.pm
.include cell.sp
.temp <<TEMP>>
.param vdd=<<VDD>> side=0
.param tr={<<SLEW>>/0.8} tw=<<SETTLE>>
.param t1={tw} t2={t1+tr+tw} t3={t2+tr+tw} t4={t3+tr+tw}

vvdd vdd 0 {vdd}
vvss vss 0 0
vpin pin 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0)
vside side 0 {side}
x1 <<PORTS>> <<CELL>>
cload out 0 <<LOAD>>
.save v(pin) i(vpin)

* ngspice's default abstol (1 pA) is at the leakage of a 7 nm device, and at 0.5 V a node of SDFHx1 that
* only leakage holds kept Newton from converging, so steps fell to 0.01 ps and a run took 30 minutes;
* at 100 pA, still 1e-5 of the pin current on an edge, the run takes seconds
.options abstol=1e-10

.control
set filetype=binary
set appendwrite
foreach side <<SIDE_LEVELS>>
  alterparam side = $side
  reset
  tran <<STEP>> <<STOP>> 0 <<STEP>> uic
  write pincap.raw v(pin) i(vpin)
  destroy all
end
quit 0
.endc
.end
