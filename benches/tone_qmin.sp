THD at Q-min for a 1 uA peak tone at the centre frequency
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=1u tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* The AGC reaches Q-min within about 10 ms of the tone's start and IQ then moves by
* less than 1% over the measured periods, while the envelope itself still relaxes
* with its 50 ms corner. Both drifts are printed.
.control
set num_threads=1
save i(vsense) @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids] @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_pmos[ids]
tran 2u 30m 0 2u
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_pmos[ids])
write tone.raw i(vsense) envelope iq
.endc
.end
