* RC plots for the raw reader
vin in 0 pulse(0 1 10p 20p 20p 100p 240p) ac 1
r1 in out 1k
c1 out 0 10f
.control
set filetype=binary
set appendwrite
foreach rv 1k 2k 3k
  alter r1 = $rv
  tran 1p 200p
  meas tran vprobe find v(out) at=47.5p
  echo probe $&vprobe
  write rc.raw v(in) v(out) i(vin)
  destroy all
end
ac dec 5 1e6 1e12
write rc.raw v(out) v(in)
.endc
.end
