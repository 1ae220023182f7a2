Output burst when EN rises with a tone already present
.param vdda_start={vdd} ramp=1u tone_amp=10n tone_freq=1097 tone_start=0
.param t_en=114.4u
* release CLAMP and MUTE after the sequencer's 1280 periods and its two
* synchroniser edges
.param t_release={t_en + 1282 * 30.517578u}
.include $ROOT/benches/fixture.spice

* Drive EN through a kit buffer, and CLAMP and MUTE through kit buffers on the
* sequencer rail, which is down until EN rises, as in the clocked channel bench.
vdrive DRIVE 0 {vddd}
ven_drive en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vddd})
vhold_drive hold_drive 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 2n} 0)
xbuf_en EN en_drive DRIVE 0 sg13g2_buf_1
xbuf_clamp CLAMP hold_drive VDDS 0 sg13g2_buf_1
xbuf_mute MUTE hold_drive VDDS 0 sg13g2_buf_1

* Give the solver a breakpoint every 15 us for 3 ms after EN rises. Each one
* restarts the second-order method at first order, which carries it out of
* power-down, as the clock edges do in the clocked channel bench.
vticker tick 0 pulse(0 1 {t_en} 1u 1u 14u 30.517578u 100)
rticker tick 0 1meg

* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
.option abstol=1e-15
.control
set num_threads=1

* wake up with the tone present and run 70 ms past the clamp release
save v(mute) v(clamp) i(vsense) @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids]
save @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
tran 5u 110m 0 5u
let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids])
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
write burst.raw i(vsense) v(mute) v(clamp) iq envelope
.endc
.end
