Whole channel with its wake sequencer, 10 nA tone at the centre frequency
.param vdda_start={vdd} ramp=1u tone_amp=10n tone_freq=1097 tone_start=0
.param period=30.517578u t_en=100.3u
.include $ROOT/benches/fixture.spice


* clock, reset and enable through kit buffers; the clock stops once READY is high
vclock_drive clock_drive 0 pulse(0 {vddd} {period/2} 2n 2n {period/2-2n} {period})
xnot_ready running READY VDDD 0 sg13g2_inv_1
xgate clock_gated clock_drive running VDDD 0 sg13g2_and2_1
xbuf_clock CLK clock_gated VDDD 0 sg13g2_buf_1
ven_drive en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vddd})
xbuf_en EN en_drive VDDD 0 sg13g2_buf_1
vreset_drive reset_drive 0 pwl(0 0 20u 0 20.002u {vddd})
xbuf_reset RST_N reset_drive VDDD 0 sg13g2_buf_1
cclock CLK 0 5f

* wake sequencer in Icarus through d_cosim
* The bridges switch at mid-supply with 100 ps edges, near a kit flip-flop's own.
ato_logic [CLK RST_N EN VDDA_OK] [clk_d rst_d en_d ok_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
asequencer [clk_d rst_d en_d ok_d] [clamp_d mute_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer.vvp"]
ato_analog [clamp_d mute_d ready_d] [CLAMP MUTE READY] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

.control
set num_threads=1

* wake up with the tone present and keep running after READY
save v(ready) v(mute) i(vsense)
tran 5u 80m 0 10u
meas tran ready_at when v(ready)=0.5 rise=1
let ready_ms = ready_at * 1e3
echo "ready_ms = $&ready_ms"
write channel.raw i(vsense) v(mute)
.endc
.end
