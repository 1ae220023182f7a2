Compression from a 10 nA to a 1 uA peak tone at the centre frequency
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 vrest=0.5 tone_amp=10n tone_freq=1097 tone_start=0
.param envelope_start={vdd}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice
.ic v(xdut.xagc.xlowpass.env_cap)={envelope_start}

.control
set num_threads=1

* return the source to the input pin's rest voltage
op
let found = v(iin)
let supply = v(vdda)
echo "vrest_v = $&found"
alterparam vrest = $&found

* settle and record the 10 nA tone
alterparam tone_amp = 10n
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
save i(vsense)
tran 2u 20m 0 5u
write low.raw i(vsense)

* settle and record the 1 uA tone
alterparam tone_amp = 1u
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
save i(vsense)
tran 2u 20m 0 5u
write high.raw i(vsense)
.endc
.end
