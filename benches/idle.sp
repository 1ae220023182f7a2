Quiescent power after wake-up, no input
* The run starts in the released state that the sequencer leaves, enabled, with the
* envelope free and the output live.
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1 mute_start=0 mute_off=1
.param tone_amp=0 tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice


.control
set num_threads=1

* Start from the settled rest state, from benches/settled.py: Newton iteration from the channel's
* stored rest point, set as nodesets, or else a transient of 25 ms in 1 us steps from zero (optran).

save i(vdda) i(vddd) v(vdda)
tran 2u 8m 0 20u
meas tran idda avg i(vdda) from=6m to=8m
meas tran iddd avg i(vddd) from=6m to=8m
let power_uw = -1e6 * v(vdda)[0] * idda
let digital_na = -1e9 * iddd
echo "power_uw = $&power_uw"
echo "idd_digital_na = $&digital_na"
.endc
.end
