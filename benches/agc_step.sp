AGC step response for a 20 dB step of the centre-frequency tone
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=1n tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* the step adds nine times the tone, in phase, after 33 whole periods (30.1 ms)
istep return IIN dc 0 sin(0 {9 * tone_amp} {tone_freq} {33 / tone_freq})

.control
set num_threads=1

* settle at 1 nA, step to 10 nA and record the damping current of the first biquad
save @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_pmos[ids]
tran 5u 100m 0 5u
let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_pmos[ids])
write step.raw iq
.endc
.end
