Ring-down of the whole channel at Q-max, envelope at rest
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1
.param mute_start=0 mute_off=1 tone_amp=0 tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

* a 20 nA kick, shorter than half a period, excites the four equal pole pairs
ikick return IIN dc 0 pwl(0 0 1m 0 1.01m 20n 1.2m 20n 1.21m 0)


* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
.option abstol=1e-15
.control
set num_threads=1
* Start from a settled point, since the default 10 us fallback stops before the states settle.
* It comes from benches/settled.py: Newton iteration from the channel's stored rest point, or else
* a transient of 45 ms in 1 us steps from zero (optran), because steps above 1 us stop at the
* servo node and 45 ms covers the states' recovery at ss_cold.
save i(vsense)
tran 2u 25m 0 2u
write ring.raw i(vsense)
.endc
.end
