Whole channel with its wake sequencer, 10 nA tone at the centre frequency
.param vdda_start={vdd} ramp=1u tone_amp=10n tone_freq=1097 tone_start=0
* EN rises half a period before a clock edge, so the release lands mid-window
.param period=30.517578u t_en=114.4u
.include $ROOT/benches/fixture.spice

* Feed the clock as a sine through 1 kOhm, with no buffer, and stop it in its
* source once READY is high. A buffered clock edge makes the solver take
* picosecond steps through the whole channel at every period. The clock node
* has no capacitor, whose truncation error would set the step through the count.
bclock clock_source 0 v = {vddd / 2} * (1 - cos(2 * pi * time / {period})) * (v(READY) < {vddd / 2} ? 1 : 0)
rclock clock_source CLK 1k

* drive reset and enable through kit buffers on their own supply
vdrive DRIVE 0 {vddd}
ven_drive en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vddd})
xbuf_en EN en_drive DRIVE 0 sg13g2_buf_1
vreset_drive reset_drive 0 pwl(0 0 20u 0 20.002u {vddd})
xbuf_reset RST_N reset_drive DRIVE 0 sg13g2_buf_1

* Run the sequencer in Icarus through d_cosim. The input bridge has one threshold,
* because a band between two thresholds passes UNKNOWN, which the RTL counts as a
* second rising edge of the slow sine.
ato_logic [CLK RST_N EN VDDA_OK] [clk_d rst_d en_d ok_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
asequencer [clk_d rst_d en_d ok_d] [clamp_d mute_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer.vvp"]
ato_analog [clamp_d mute_d ready_d] [clamp_bridge mute_bridge ready_bridge] to_analog
* The bridge's 2 ns edges stand for the sequencer's own output stage; the kit buffers
* below make the pins' edges. With 200 ps here the release stopped with 'timestep too
* small' at tt once the gmin option was 1e-14 (doc/notes/agc-gain-agreement.md).
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)

* drive the analog pins and READY through kit buffers on the sequencer rail
xbuf_clamp CLAMP clamp_bridge VDDS 0 sg13g2_buf_1
xbuf_mute MUTE mute_bridge VDDS 0 sg13g2_buf_1
xbuf_ready READY ready_bridge VDDS 0 sg13g2_buf_1


* Resolve femtoamps: a cut-off half of a class-AB state falls far below the default 1 pA.
* The operating point goes through a failed gmin stepping to ngspice's transient op, and
* the run behaves as if the stepping's conductance, the gmin option, stays on every node:
* the default 1 pS moved the envelope lowpass's 24 pA reference branch and the settled
* gain by 1.4 dB
* (doc/notes/agc-gain-agreement.md).
.option abstol=1e-15 gmin=1e-14
.control
set num_threads=1

* wake up with the tone present and run 140.8 ms past the release: the 10 nA onset at
* Q-max overshoots the Q control, and the gain is within 0.1 dB of its settled value only
* about 100 ms after the release (doc/notes/agc-gain-agreement.md)
save v(ready) v(mute) v(clamp) v(drive) v(EN) i(vsense) @n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids]
save @n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids]
tran 10u 180m 0 10u

* clamp and mute releases against the enable edge, in clock periods
let half = 0.5 * v(drive)[0]
meas tran enable_at when v(EN)=$&half rise=1
meas tran clamp_at when v(clamp)=$&half fall=1
meas tran ready_at when v(ready)=$&half rise=1
let ready_ms = ready_at * 1e3
let release_periods = (clamp_at - enable_at) / 30.517578e-6
let ready_periods = (ready_at - enable_at) / 30.517578e-6
echo "ready_ms = $&ready_ms"
echo "release_periods = $&release_periods"
echo "ready_periods = $&ready_periods"

let iq = abs(@n.xdut.xagc.xcontrol.xmiq_1.nsg13_lv_nmos[ids])
let envelope = abs(@n.xdut.xagc.xlowpass.xmlog_out.nsg13_lv_pmos[ids])
write channel.raw i(vsense) v(mute) v(clamp) iq envelope
.endc
.end
