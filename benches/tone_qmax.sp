Output DC and gain of tones at Q-max
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start={vddd} clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=3n tone_freq=1097 tone_start=0
.csparam tone_level={tone_amp}
.include $ROOT/spice/channel.spice
.include $ROOT/benches/ports.spice
.include $ROOT/benches/controls.spice

* The channel's blocks as in its top, except that CLAMP reaches the Q control alone.
* The envelope stays clamped at the Q-max state, so every tone meets the filter at
* Q-max, while the filter's own clamp input is tied to its released level.
xsequencer_switch VDDD 0 EN VDDS seq_switch
xswitch VDDA VDDD 0 EN CLAMP MUTE OK_A VDDI EN_A ENB_A CLAMP_A CLAMPB_A MUTE_A MUTEB_A VDDA_OK
+ pd_switch
xbias VDDI 0 EN_A ENB_A OK_A I0_1 I0_2 I0_3 I0_4 IZ IB_0 IB_1 IB_2 IB_3 IB_4 IBE ILPF I0C ITH
+ ITAIL IOFS bias_core
xsignal VDDI 0 IIN IOUT IENV MUTE_A MUTEB_A 0 VDDI I0_1 I0_2 I0_3 I0_4 IZ IB_0 IB_1 IB_2 IB_3
+ IB_4 IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8 signal_path
xagc VDDI 0 IENV CLAMP_A CLAMPB_A 0 0 0 0 ENV_OUT IBE ILPF I0C ITH ITAIL IOFS
+ IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8 agc

* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
.option abstol=1e-15
.control
set num_threads=1

* small-signal gain at the tone from the rest point
* The rest point comes from benches/settled.py: Newton iteration from the stored point of this
* circuit, or else a transient of 25 ms in 1 us steps from zero (optran), because Newton iteration
* diverges on the filter from ngspice's default start.
save i(vsense)
ac lin 1 1097 1097
let ac_gain_db = db(i(vsense))
echo ac_gain_db = $&ac_gain_db
set ac_gain = $&ac_gain_db

* judge the rest point by the net current into the third biquad's first upper state
* All terminal currents point into the state node, the copies' gate currents included.
let charge = @n.xsignal.xb3.x1.xpqu.nsg13_lv_pmos[ide] + @n.xsignal.xb3.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xsignal.xb3.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xsignal.xb3.x1.xsw.nsg13_lv_pmos[ide] + @n.xsignal.xb3.x1.xsxu.nsg13_lv_pmos[ide] + @n.xsignal.xb3.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ise] + @n.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)
echo op_error_pct = $&op_error_pct

* the tone from the same rest point, read over its last ten periods
save i(vsense) i(vdda) @n.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids]
* steps of at most 2 us, as in tone_qmin: with 5 us the 30 nA tone stopped at 10.9 ms with
* 'timestep too small' (doc/notes/tone-bench-time-step.md)
tran 2u 30m 0 2u
let t1 = 30m - 10/1097
meas tran out_dc avg i(vsense) from=$&t1 to=30m
meas tran supply avg i(vdda) from=$&t1 to=30m
meas tran iq_line avg @n.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids] from=$&t1 to=30m
let c1 = i(vsense)*cos(2*pi*1097*time)
let s1 = i(vsense)*sin(2*pi*1097*time)
meas tran cm avg c1 from=$&t1 to=30m
meas tran sm avg s1 from=$&t1 to=30m
let fundamental_na = 2e9*sqrt(cm^2 + sm^2)
let output_dc_na = 1e9*abs(out_dc)
let output_dc_pct = 100*output_dc_na/fundamental_na
let gain_db = db(fundamental_na/(1e9*tone_level))
let gain_below_ac_db = $ac_gain - gain_db
let supply_ua = -1e6*supply
echo fundamental_na = $&fundamental_na
echo output_dc_na = $&output_dc_na
echo output_dc_pct = $&output_dc_pct
echo gain_db = $&gain_db
echo gain_below_ac_db = $&gain_below_ac_db
echo supply_ua = $&supply_ua
let iq_line_na = 1e9*abs(iq_line)
echo iq_line_na = $&iq_line_na

* output DC over the ten periods before, to show that it has settled
let t0 = t1 - 10/1097
meas tran out_dc_before avg i(vsense) from=$&t0 to=$&t1
let dc_drift_pct = 100*abs(out_dc - out_dc_before)/(1e-9*fundamental_na)
echo dc_drift_pct = $&dc_drift_pct
.endc
.end
