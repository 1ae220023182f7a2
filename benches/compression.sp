Compression from a 10 nA to a 1 uA peak tone at the centre frequency
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=10n tone_freq=1097 tone_start=0
.param high_amp=1u
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* One run from the channel at rest: the 10 nA tone for 110 periods (100.27 ms), then a second
* source in phase with it lifts the tone to 1 uA for 44 periods (40.11 ms), so the high tone
* starts from the state that the low tone leaves. The low tone's onset meets the channel at
* Q-max and overshoots the Q control; its gain is within 0.1 dB of the settled value only
* after about 90 ms (doc/notes/agc-gain-agreement.md).
istep return IIN sin(0 {high_amp - tone_amp} {tone_freq} {110/tone_freq})

* The rest point comes from benches/settled.py: Newton iteration from the stored rest point of
* the channel, which is a solution with the Norton return at the pin's own level. An envelope
* preset (.ic) is not used, because with it Newton iteration, gmin stepping and source stepping
* all fail, and ngspice's transient operating point then leaves the return at 0.01 V with the
* pin at 1.13 V.


* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
* gmin as in the channel bench, whose gain at 10 nA is compared with this one
* (doc/notes/agc-gain-agreement.md).
.option abstol=1e-15 gmin=1e-14
.control
set num_threads=1
save i(vsense) @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids] @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
save v(xdut.vddi) v(xdut.xagc.xlowpass.env_cap)
tran 5u 140.4m 0 5u
let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids])
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
let drop = v(xdut.vddi) - v(xdut.xagc.xlowpass.env_cap)
write tones.raw i(vsense) iq envelope drop
.endc
.end
