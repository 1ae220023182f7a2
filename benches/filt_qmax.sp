* Lowpass biquad behind the input splitter at Q-max, for its mismatch samples
* The circuit is that of filt_biquad, whose corner runs give every figure of the biquad. This
* deck keeps only what the mismatch rows read, the Q from .ac and from the ring at IQ = I0/8,
* so that each sample runs two analyses from one operating point instead of filt_biquad's seven.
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
save i(vou) i(vol) v(iin)

* The operating point comes from benches/settled.py: Newton iteration from the biquad's stored
* rest point at tt, set as nodesets, or else the 60 ms transient of filt_biquad (optran).

* set the Norton return to the pin's rest voltage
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

* Q from .ac
ac dec 200 20 50k
let h = i(vou) - i(vol)
let hr = real(h)
let hm = mag(h)
meas ac f0 when hr=0 from=200 to=5k
meas ac h0 find hm at=20
meas ac hf find hm at=$&f0
let q_max = hf/h0
let f0_hz = f0
echo q_max = $&q_max
echo f0_hz = $&f0_hz
set f0max = $&f0

* ring down from a 10 nA pulse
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
.endc
.end
