rc step
.include rc.sp
v1 in 0 pulse(0 0.7 20p 5p 5p 1n 2n)
.tran 1p 200p
.control
run
wrdata out.txt v(out)
quit
.endc
.end
