* short vectors for the raw reader
v1 a 0 1
r1 a 0 1k
.control
set filetype=binary
dc v1 0 1 0.25
let short = vector(3)
write padded.raw v(a) short V(A)
set nopadding
write unpadded.raw v(a) short
.endc
.end
