RC step written as a binary raw file, for the raw-file reader's tests
V1 in 0 pwl(0 0 1p 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u
.control
set filetype=binary
run
write rc_step.raw v(out) i(v1)
.endc
.end
