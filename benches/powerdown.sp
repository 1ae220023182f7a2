Analog supply current in power-down
.param vdda_start={vdd} ramp=1u en_start=0 en_on=1 clamp_start={vddd} clamp_off=1 mute_start={vddd} mute_off=1
.param tone_amp=0 tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* Backward Euler carries the transient out of power-down, where the second-order gear
* method stops at the input pin with a time step too small. Its numerical damping is
* harmless to bias settling but would lower a ring's Q, so tone benches keep gear.
.option maxord=1

.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.VDDI)
tran 5u 2m 0 20u
meas tran idda avg i(vdda) from=1.5m to=2m
meas tran vddi avg v(xdut.VDDI) from=1.5m to=2m
let idd_na = -1e9 * idda
echo "idd_na = $&idd_na"
echo "vddi_v = $&vddi"
.endc
.end
