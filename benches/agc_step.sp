AGC step response for a 20 dB step of the centre-frequency tone
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=0.4n tone_freq=1097 tone_start=0
.param step_periods=44
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* Start the envelope capacitor near its settled drop below the supply for the
* first tone (read at tt for 0.4, 1 and 10 nA, estimated for 100 nA). A tone near
* the threshold would otherwise lift the envelope with its own 100 ms corner.
.param env_drop={tone_amp < 0.7n ? 0.2075 : tone_amp < 5n ? 0.2113 : tone_amp < 50n ? 0.2181 : 0.2395}
.ic v(xdut.xagc.xlowpass.env_cap)={vdd - env_drop}

* the step adds nine times the tone, in phase, after 44 whole periods (40.1 ms)
istep return IIN dc 0 sin(0 {9 * tone_amp} {tone_freq} {step_periods / tone_freq})


* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
.option abstol=1e-15
.control
set num_threads=1

* record the damping current of the first biquad, the envelope and I0
save @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids] @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
save @n.xdut.xagc.xcontrol.xmtail_inc.nsg13_lv_nmos[ids] @n.xdut.xagc.xcontrol.xmofs_inc.nsg13_lv_nmos[ids]
save v(xdut.xagc.xlowpass.env_cap) v(xdut.vddi)
tran 5u 110m 0 5u
let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids])
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
let i0 = abs(@n.xdut.xagc.xcontrol.xmtail_inc.nsg13_lv_nmos[ids]) + abs(@n.xdut.xagc.xcontrol.xmofs_inc.nsg13_lv_nmos[ids])
let drop = v(xdut.vddi) - v(xdut.xagc.xlowpass.env_cap)
write step.raw iq envelope i0 drop
.endc
.end
