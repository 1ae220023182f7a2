* Lowpass biquad behind the input splitter
.include $ROOT/spice/filter.spice

* Resolve femtoamps, because the default 1 pA tolerance stalls the nanoamp lines.
.option abstol=1e-15

.param iq=0.25375n
vdd vdd 0 {vdd}
vmute mute 0 0
vmuteb muteb 0 {vdd}
vclampb clampb 0 {vdd}

* bias lines sunk from the diode pins, as the bias core and the Q control do
ii0 i0 0 2.03n
iib ib 0 5n
iib0 ib0 0 5n
iqu iqu 0 {iq}
iql iql 0 {iq}

* wiring of the bias lines from the bias core
cwi0 i0 0 1p
cwib ib 0 1p
cwib0 ib0 0 1p
cwqu iqu 0 1p
cwql iql 0 1p

* Norton source at the input pin
vrest rest 0 0.77
iin rest iin dc 0 ac 1 pulse(0 0 0 1u 1u 1m 1)
rn iin rest 100meg
cn iin rest 2p

xs vdd 0 iin u0 l0 ib0 mute muteb gms_split
xb vdd 0 l0 u0 ou ol gu gl p1u p1l i0 ib iqu iql clampb biquad_lp
vou ou sink 0
vol ol sink 0
vsink sink 0 0.9

* first state copies into the sink, held near the next input level
vp1u p1u sink 0
vp1l p1l sink 0

.control
set num_threads=1
save i(vou) i(vol) i(vp1u) i(vp1l) i(vdd) v(iin)

* Let the last fallback of the operating point be a long transient, because Newton iteration
* fails at ss_cold and the default 10 us transient returns a point that is still moving. Steps
* of 20 us stop at the first one at tt with 'timestep too small'.
optran 0 0 0 10u 60m 0

* set the Norton return to the pin's rest voltage
echo "filt_biquad: rest voltage"
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
echo rest_v = $restv

* judge the point by the net current into the first upper state: IQ copy, product-loss source
* and gate, the copies' gates and the clamp switch against the loss device, all pointing in
let charge = @n.xb.x1.xpqu.nsg13_lv_pmos[ide] + @n.xb.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xb.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xb.x1.xsw.nsg13_lv_pmos[ide] + @n.xb.x1.xsxu.nsg13_lv_pmos[ide] + @n.xb.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xb.x1.xmbu.nsg13_lv_pmos[ise] + @n.xb.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)
echo op_error_pct = $&op_error_pct

* measure Q from .ac at both ends of the IQ range
echo "filt_biquad: ac at Q-max and Q-min"
alterparam iq=0.25375n
reset
optran 0 0 0 10u 60m 0
alter vrest dc = $restv
ac dec 200 20 50k
let h = i(vou) - i(vol)
let hr = real(h)
let hm = mag(h)
meas ac f0 when hr=0 from=200 to=5k
meas ac h0 find hm at=20
meas ac hf find hm at=$&f0
meas ac hpk max hm
let q_max = hf/h0
let f0_hz = f0
let peak_gain_db = db(hpk/h0)
echo q_max = $&q_max
echo f0_hz = $&f0_hz
echo peak_gain_db = $&peak_gain_db
set f0max = $&f0
alterparam iq=2.03n
reset
optran 0 0 0 10u 60m 0
alter vrest dc = $restv
ac dec 200 20 50k
let h = i(vou) - i(vol)
let hr = real(h)
let hm = mag(h)
meas ac f0 when hr=0 from=200 to=5k
meas ac h0 find hm at=20
meas ac hf find hm at=$&f0
let q_min = hf/h0
echo q_min = $&q_min
echo f0_qmin_hz = $&f0

* ring down from a 10 nA pulse at Q-max
echo "filt_biquad: ring at Q-max"
alterparam iq=0.25375n
reset
optran 0 0 0 10u 60m 0
alter vrest dc = $restv
alter @iin[pulse] = [ 0 10n 2m 1u 1u 0.2m 1 ]
tran 5u 14m 0 10u
let x = i(vou) - i(vol)
meas tran base avg x from=1.5m to=2m
let xr = abs(x - base)
let t1 = 4m + 1/$f0max
let t2 = 4m + 5/$f0max
let t3 = 4m + 6/$f0max
meas tran ring1 max xr from=4m to=$&t1
meas tran ring2 max xr from=$&t2 to=$&t3
let q_ring = 5*pi/ln(ring1/ring2)
echo q_ring = $&q_ring

* idle supply current before the pulse
meas tran idd avg i(vdd) from=1.5m to=2m
let idle_na = abs(idd)*1e9
echo idle_na = $&idle_na

* start every node from zero and watch the standing currents settle
echo "filt_biquad: wake-up from zero"
reset
optran 0 0 0 10u 60m 0
alter vrest dc = $restv
alter @iin[pulse] = [ 0 0 0 1u 1u 1m 1 ]
tran 5u 4m 0 10u uic
meas tran x1u_1ms find i(vp1u) at=1m
meas tran x1u_end find i(vp1u) at=4m
meas tran x1l_1ms find i(vp1l) at=1m
meas tran x1l_end find i(vp1l) at=4m
meas tran x2u_1ms find i(vou) at=1m
meas tran x2u_end find i(vou) at=4m
meas tran x2l_1ms find i(vol) at=1m
meas tran x2l_end find i(vol) at=4m
* judge the common mode of each state, since the start-up ring is differential
let e1 = abs((x1u_1ms + x1l_1ms)/(x1u_end + x1l_end) - 1)
let e2 = abs((x2u_1ms + x2l_1ms)/(x2u_end + x2l_end) - 1)
let settle_err_pct = 100*max(e1, e2)
let ring_1ms_na = 1e9*max(abs(x1u_1ms - x1l_1ms), abs(x2u_1ms - x2l_1ms))
echo settle_err_pct = $&settle_err_pct
echo ring_1ms_na = $&ring_1ms_na

* state halves for a 1 uA tone at Q-min and a 100 pA tone at Q-max
echo "filt_biquad: 1 uA tone at Q-min"
alterparam iq=2.03n
reset
optran 0 0 0 10u 60m 0
alter vrest dc = $restv
alter @iin[pulse] = [ 0 0 0 1u 1u 1m 1 ]
alter iin sin = [ 0 1u $f0max ]
tran 5u 10m 0 10u
meas tran a1 max i(vp1u) from=6m to=10m
meas tran b1 min i(vp1u) from=6m to=10m
meas tran a2 max i(vp1l) from=6m to=10m
meas tran b2 min i(vp1l) from=6m to=10m
meas tran a3 max i(vou) from=6m to=10m
meas tran b3 min i(vou) from=6m to=10m
meas tran a4 max i(vol) from=6m to=10m
meas tran b4 min i(vol) from=6m to=10m
let a1 = a1*1e6
echo qmin_x1u_max_ua = $&a1
let b1 = b1*1e9
echo qmin_x1u_min_na = $&b1
let a2 = a2*1e6
echo qmin_x1l_max_ua = $&a2
let b2 = b2*1e9
echo qmin_x1l_min_na = $&b2
let a3 = a3*1e6
echo qmin_x2u_max_ua = $&a3
let b3 = b3*1e9
echo qmin_x2u_min_na = $&b3
let a4 = a4*1e6
echo qmin_x2l_max_ua = $&a4
let b4 = b4*1e9
echo qmin_x2l_min_na = $&b4

* run a 100 pA tone at Q-max
echo "filt_biquad: 100 pA tone at Q-max"
alterparam iq=0.25375n
reset
optran 0 0 0 10u 60m 0
alter vrest dc = $restv
alter @iin[pulse] = [ 0 0 0 1u 1u 1m 1 ]
alter iin sin = [ 0 100p $f0max ]
tran 5u 16m 0 10u
meas tran c1 max i(vp1u) from=13m to=16m
meas tran d1 min i(vp1u) from=13m to=16m
meas tran c2 max i(vp1l) from=13m to=16m
meas tran d2 min i(vp1l) from=13m to=16m
meas tran c3 max i(vou) from=13m to=16m
meas tran d3 min i(vou) from=13m to=16m
meas tran c4 max i(vol) from=13m to=16m
meas tran d4 min i(vol) from=13m to=16m
let c1 = c1*1e6
echo qmax_x1u_max_ua = $&c1
let d1 = d1*1e9
echo qmax_x1u_min_na = $&d1
let c2 = c2*1e6
echo qmax_x1l_max_ua = $&c2
let d2 = d2*1e9
echo qmax_x1l_min_na = $&d2
let c3 = c3*1e6
echo qmax_x2u_max_ua = $&c3
let d3 = d3*1e9
echo qmax_x2u_min_na = $&d3
let c4 = c4*1e6
echo qmax_x2l_max_ua = $&c4
let d4 = d4*1e9
echo qmax_x2l_min_na = $&d4
.endc
.end
