Wake sequencer in ngspice through d_cosim


.param period=30.517578u
.param t_en=100.3u

* supplies
vddd vddd 0 {vddd}

* clock and enable through kit buffers
vclock clock_in 0 pulse(0 {vddd} {period/2} 2n 2n {period/2-2n} {period})
xclock clock clock_in vddd 0 sg13g2_buf_1
ven en_in 0 pwl(0 0 {t_en} 0 {t_en+2n} {vddd})
xen en en_in vddd 0 sg13g2_buf_1
cclock clock 0 5f
cen en 0 5f

* reset released early, VDDA_OK held high
vreset reset 0 pwl(0 0 20u 0 20.002u {vddd})
vok vdda_ok 0 {vddd}

* bridges
* A buffer edge takes tens of picoseconds, so the bridges switch at mid-supply with
* 100 ps output edges rather than the 1 ns default.
aclock [clock reset en vdda_ok] [clock_d reset_d en_d ok_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
aseq [clock_d reset_d en_d ok_d] [clamp_d mute_d ready_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer.vvp"]
aout [clamp_d mute_d ready_d] [clamp mute ready] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

.control
set num_threads=1
save v(clock) v(en) v(ready) v(clamp) v(mute)
tran 100n 32m

* ready against the buffered enable edge
let half = 0.5 * v(clock)[0] + 0.5 * vecmax(v(clock))
meas tran t_en_edge when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran clamp_end find v(clamp) at=31.9m
let ready_ms = (t_ready - t_en_edge) * 1e3
let ready_periods = (t_ready - t_en_edge) / 30.517578e-6
let clamp_released = clamp_end lt half
echo "ready_ms = $&ready_ms"
echo "ready_periods = $&ready_periods"
echo "clamp_released = $&clamp_released"
.endc

.end
