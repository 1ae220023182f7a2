* Channel fixture for the benches
* The deck sets vdda_start, ramp, tone_amp, tone_freq and tone_start before
* including this file, and drives EN, CLAMP and MUTE itself (benches/controls.spice or
* the sequencer).
.include $ROOT/spice/channel.spice
.include $ROOT/benches/ports.spice

* the sequencer's kit cells stand on VDDS in the clocked benches
xdut VDDA VDDD 0 EN CLAMP MUTE VDDA_OK IIN IOUT 0 0 0 0 ENV_OUT VDDS channel
