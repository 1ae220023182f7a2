THD at Q-min for a 1 uA peak tone at the centre frequency
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=1u tone_freq=1097 tone_start=0
* shift of the output mirror's source: -0.27 V rests IOUT near 0.3 V, 0.33 V near VDDA - 0.3 V at tt
.param load_shift=0
.csparam load_shift={load_shift}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* The AGC reaches Q-min within about 10 ms of the tone's start and IQ then moves by
* less than 1% over the measured periods, while the envelope itself still relaxes
* with its 50 ms corner. Both drifts are printed.

* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
.option abstol=1e-15
.control
set num_threads=1
alter vloadref dc = $&load_shift

* read IQ_1 at the first integrator's diode, which carries half of the line
save i(vsense) v(IOUT) @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids] @n.xdut.xsignal.xb1.x1.xpqdu.nsg13_lv_pmos[ids]
tran 2u 30m 0 2u
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
let iq = abs(@n.xdut.xsignal.xb1.x1.xpqdu.nsg13_lv_pmos[ids])
write tone.raw i(vsense) envelope iq

* output DC against the fundamental over the last ten periods
let t1 = 30m - 10/1097
meas tran iout_mean_v avg v(IOUT) from=$&t1 to=30m
meas tran out_dc avg i(vsense) from=$&t1 to=30m
let c1 = i(vsense)*cos(2*pi*1097*time)
let s1 = i(vsense)*sin(2*pi*1097*time)
meas tran cm avg c1 from=$&t1 to=30m
meas tran sm avg s1 from=$&t1 to=30m
let fundamental_na = 2e9*sqrt(cm^2 + sm^2)
let output_dc_na = 1e9*abs(out_dc)
let output_dc_pct = 100*output_dc_na/fundamental_na
echo fundamental_na = $&fundamental_na
echo output_dc_na = $&output_dc_na
echo output_dc_pct = $&output_dc_pct
.endc
.end
