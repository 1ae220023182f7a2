Centre frequency at Q-max, envelope clamped
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start={vddd} clamp_off=1 mute_start=0 mute_off=1
.param tone_amp=0 tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

.control
set num_threads=1

* sweep the transimpedance into the output mirror
save i(vsense)
ac dec 200 100 10k
write ac.raw i(vsense)
.endc
.end
