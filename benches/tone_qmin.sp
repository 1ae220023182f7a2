THD at Q-min for a 1 uA peak tone at the centre frequency
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 vrest=0.5 tone_amp=1u tone_freq=1097 tone_start=0
.param envelope_start={vdd}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice
.ic v(xdut.xagc.xlowpass.env_cap)={envelope_start}

.control
set num_threads=1

* return the source to the input pin's rest voltage
op
let found = v(iin)
echo "vrest_v = $&found"
alterparam vrest = $&found
reset

* run from the clamped state and extrapolate the envelope to its settled value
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
echo "envelope_start_v = $&settled"
alterparam envelope_start = $&settled
reset

* measure from the settled envelope
save i(vsense) @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
tran 2u 25m 0 5u
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
write tone.raw i(vsense) envelope
.endc
.end
