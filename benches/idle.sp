Quiescent power after wake-up, no input
.param vdda_start=0 ramp=20u en_start={vddd} en_on=1 clamp_start={vddd} clamp_off=2m mute_start={vddd} mute_off=2m
.param vrest=0.5 tone_amp=0 tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* Backward Euler carries the transient out of power-down, where the second-order gear
* method stops at the input pin with a time step too small. Its numerical damping is
* harmless to bias settling but would lower a ring's Q, so tone benches keep gear.
.option maxord=1

.control
set num_threads=1
save i(vdda) i(vddd)
tran 2u 8m 0 20u
meas tran idda avg i(vdda) from=6m to=8m
meas tran iddd avg i(vddd) from=6m to=8m
let power_uw = -1e6 * {vdd} * idda
let digital_na = -1e9 * iddd
echo "power_uw = $&power_uw"
echo "idd_digital_na = $&digital_na"
.endc
.end
