Compression from a 10 nA to a 1 uA peak tone at the centre frequency
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=10n tone_freq=1097 tone_start=0
.param envelope_start={vdd - 0.08}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice
.ic v(xdut.xagc.xlowpass.env_cap)={envelope_start}

.control
set num_threads=1

* read the supply for the envelope start
op
let supply = v(vdda)

* settle and record the 10 nA tone
alterparam tone_amp = 10n
let start = supply - 0.08
* start above the settled envelope and extrapolate it to its settled value
alterparam envelope_start = $&start
reset
save v(xdut.xagc.xlowpass.env_cap) @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
tran 2u 30m 0 2u
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
meas tran first find envelope at=10m
meas tran second find envelope at=20m
meas tran third find envelope at=30m
meas tran first_v find v(xdut.xagc.xlowpass.env_cap) at=10m
meas tran third_v find v(xdut.xagc.xlowpass.env_cap) at=30m
let ratio = (third - second) / (second - first)
let target = third
if ratio > 0 & ratio < 0.9
  let target = third + (third - second) * ratio / (1 - ratio)
end
let settled = third_v
if abs(first - third) > 1e-3 * third
  let slope = (third_v - first_v) / ln(first / third)
  let settled = third_v - slope * ln(target / third)
end
let target_na = target * 1e9
echo "envelope_target_na = $&target_na"
echo "envelope_start_v = $&settled"
alterparam envelope_start = $&settled
reset
save i(vsense)
tran 2u 20m 0 2u
write low.raw i(vsense)

* settle and record the 1 uA tone
alterparam tone_amp = 1u
let start = supply - 0.15
* start above the settled envelope and extrapolate it to its settled value
alterparam envelope_start = $&start
reset
save v(xdut.xagc.xlowpass.env_cap) @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
tran 2u 30m 0 2u
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
meas tran first find envelope at=10m
meas tran second find envelope at=20m
meas tran third find envelope at=30m
meas tran first_v find v(xdut.xagc.xlowpass.env_cap) at=10m
meas tran third_v find v(xdut.xagc.xlowpass.env_cap) at=30m
let ratio = (third - second) / (second - first)
let target = third
if ratio > 0 & ratio < 0.9
  let target = third + (third - second) * ratio / (1 - ratio)
end
let settled = third_v
if abs(first - third) > 1e-3 * third
  let slope = (third_v - first_v) / ln(first / third)
  let settled = third_v - slope * ln(target / third)
end
let target_na = target * 1e9
echo "envelope_target_na = $&target_na"
echo "envelope_start_v = $&settled"
alterparam envelope_start = $&settled
reset
save i(vsense)
tran 2u 20m 0 2u
write high.raw i(vsense)
.endc
.end
