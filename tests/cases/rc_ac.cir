rc_ac: generator of rc_ac.raw, a small complex (AC) raw file for the reader's tests
* Generated file: rc_ac.raw is written by `ngspice -b rc_ac.cir` in this folder.
* 1 kohm and 1 nF: H = 1 / (1 + j f / fc), fc = 1 / (2 pi 1 us) = 159.155 kHz,
* so |H| = -3.01 dB and the phase -45 degrees at fc.
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.ac dec 10 1k 100meg
.control
run
let h = v(out)/v(in)
write rc_ac.raw h
.endc
.end
