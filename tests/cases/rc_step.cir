rc_step: generator of rc_step.raw, a small binary raw file for the reader's tests
* Generated file: rc_step.raw is written by `ngspice -b rc_step.cir` in this folder.
* 1 V step into 1 kohm and 1 nF: v(out) = 1 - exp(-t / 1 us).
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u
.control
run
linearize v(out) v(in)
write rc_step.raw v(out) v(in)
.endc
.end
