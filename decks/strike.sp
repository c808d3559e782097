* strike on <<CELL>>: the held state loaded from its snapshot, then a double-exponential pulse
* plan: <<PLAN>>
* held state: <<HELD>>
.include model.pm
.include <<NETLIST>>
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param amp=<<AMP>> tr=<<TAU_RISE>> tf=<<TAU_FALL>> ts=<<STRIKE>>
* ngspice's default abstol (1 pA) lies at the leakage of a 7 nm device, and at ss_0p63v_m40c a strike on
* DFFLQNx2's MS ran on with steps of 1e-15 s where nothing switched; 0.1 nA lets it finish
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>> abstol=1e-10

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 <<CLOCK>>
vd d 0 <<DATA>>
x1 <<PORTS>> hit part <<CELL>>
cload out 0 {cl}

* Messenger's double exponential, its current saved through a zero-volt source
bstrike <<SOURCE>> mid i = time > ts ? amp*(exp(-(time-ts)/tf) - exp(-(time-ts)/tr)) : 0
vsense mid <<SINK>> 0

* the corners of vmark put a time point on the strike, where the pulse starts with a kink, and break the steps
* over its five fall constants into pieces of a fifth of a fall constant or less, because the truncation
* control does not see the source's own current and would step over the pulse where the node barely moves
vmark mark 0 pwl(<<MARKS>>)

* every node of the snapshot; the operating point holds them there, which sets the devices' own internal nodes
<<INITIAL>>
.save v(out) v(hit) v(part) i(vsense) v(clk)

.control
set filetype=binary
tran <<STEP>> <<STOP>> 0 <<LARGEST>>
write strike.raw v(out) v(hit) v(part) i(vsense) v(clk)
quit 0
.endc
.end
