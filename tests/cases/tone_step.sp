Tone that steps from 10 mA to 100 mA peak at a whole period, for the compression measurement
* 10 mA at 1097 Hz for 20 periods, then 100 mA: the output's level changes by 20 dB
i1 0 a sin(0 10m 1097)
i2 0 a sin(0 90m 1097 {20/1097})
r1 a 0 1
.control
set num_threads=1
tran 2u 30m 0 2u
write tone_step.raw v(a)
.endc
.end
