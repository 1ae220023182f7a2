Known harmonic content for the THD measurement
* 1 V at 1097 Hz, 30 mV second and 40 mV third harmonic: THD 5.00 %
v1 a 0 sin(0 1 1097)
v2 b a sin(0 0.03 2194)
v3 c b sin(0 0.04 3291)
r1 c 0 1k
.control
set num_threads=1
tran 2u 10m 0 2u
write harmonics.raw v(c)
.endc
.end
