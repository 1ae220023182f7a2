AGC step response for a 20 dB step of the centre-frequency tone
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 vrest=0.5 tone_amp=1n tone_freq=1097 tone_start=0
.param envelope_start={vdd}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice
.ic v(xdut.xagc.xlowpass.env_cap)={envelope_start}

* the step adds nine times the tone, in phase, after eleven whole periods
istep return IIN dc 0 sin(0 {9 * tone_amp} {tone_freq} {11 / tone_freq})

.control
set num_threads=1

* return the source to the input pin's rest voltage
op
let found = v(iin)
let supply = v(vdda)
echo "vrest_v = $&found"
alterparam vrest = $&found
* run from the clamped state and extrapolate the envelope to its settled value
alterparam envelope_start = $&supply
reset
save v(xdut.xagc.xlowpass.env_cap)
tran 5u 30m 0 10u
meas tran first find v(xdut.xagc.xlowpass.env_cap) at=10m
meas tran second find v(xdut.xagc.xlowpass.env_cap) at=20m
meas tran third find v(xdut.xagc.xlowpass.env_cap) at=30m
let ratio = (third - second) / (second - first)
let settled = third
if ratio > 0 & ratio < 0.9
  let settled = third + (third - second) * ratio / (1 - ratio)
end
alterparam envelope_start = $&settled
reset

* step the tone and record the damping current of the first biquad
save @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_pmos[ids]
tran 5u 70m 0 10u
let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_pmos[ids])
write step.raw iq
.endc
.end
