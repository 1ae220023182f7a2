* Signal path at Q-max, frequency response and idle current
.include $ROOT/spice/filter.spice

* Resolve femtoamps, because the default 1 pA tolerance stalls the nanoamp lines.
.option abstol=1e-15

.param muted=0

vdd vdd 0 {vdd}
vbias bias 0 {vdd}
vmute mute 0 {muted*vdd}
vmuteb muteb 0 {(1-muted)*vdd}

* bias lines at Q-max
ii01 bias i01 2.25n
ii02 bias i02 2.25n
ii03 bias i03 2.25n
ii04 bias i04 2.25n
iiz bias iz 0.225n
iib0 bias ib0 5n
iib1 bias ib1 5n
iib2 bias ib2 5n
iib3 bias ib3 5n
iib4 bias ib4 5n
iq1 bias iq1 0.28125n
iq2 bias iq2 0.28125n
iq3 bias iq3 0.28125n
iq4 bias iq4 0.28125n
iq5 bias iq5 0.28125n
iq6 bias iq6 0.28125n
iq7 bias iq7 0.28125n
iq8 bias iq8 0.28125n

* Norton source at the input pin
vrest rest 0 0.77
iin rest iin dc 0 ac 1
rn iin rest 100meg
cn iin rest 2p

xdut vdd 0 iin iout ienv mute muteb i01 i02 i03 i04 iz ib0 ib1 ib2 ib3 ib4
+ iq1 iq2 iq3 iq4 iq5 iq6 iq7 iq8 signal_path

* stimulator-input mirror and rectifier node
istand bias iout 1u
vload iout dl 0
xload dl dl 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
venv ienv 0 0.5

.control
set num_threads=1
save i(vload) i(vdd) v(iin) v(xdut.xb1.g1u) v(xdut.xb1.g1l) v(xdut.g2u) v(xdut.g2l) v(xdut.g3u) v(xdut.g3l)

* set the Norton return to the pin's rest voltage
echo "filt_ac: rest voltage"
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
echo rest_v = $restv

* measure the channel and each biquad
echo "filt_ac: ac at Q-max"
ac dec 400 100 10k
let hout = mag(i(vload))
* take each biquad's state from its gate pair, the log scale cancels in Q
let y1 = v(xdut.xb1.g1u) - v(xdut.xb1.g1l)
let y2 = v(xdut.g2u) - v(xdut.g2l)
let y3 = v(xdut.g3u) - v(xdut.g3l)
meas ac hpk max hout
let hedge = hpk/sqrt(2)
meas ac fl when hout=hedge rise=1
meas ac fh when hout=hedge fall=1
let dh = deriv(hout)
meas ac cf when dh=0 from=$&fl to=$&fh
let cf_hz = cf
let peak_gain_db = db(hpk)
echo cf_hz = $&cf_hz
set cfv = $&cf_hz
echo peak_gain_db = $&peak_gain_db

let h1 = mag(y1)
meas ac p1 max h1
let l1 = p1/sqrt(2)
meas ac fa when h1=l1 rise=1
meas ac fb when h1=l1 fall=1
let q_bp = sqrt(fa*fb)/(fb - fa)
echo q_bp = $&q_bp

let r2 = y2/y1
let r2r = real(r2)
let r2m = mag(r2)
meas ac f2 when r2r=0
meas ac g2 find r2m when r2r=0
meas ac d2 find r2m at=100
let q_lp2 = g2/d2
echo q_lp2 = $&q_lp2

let r3 = y3/y2
let r3r = real(r3)
let r3m = mag(r3)
meas ac f3 when r3r=0
meas ac g3 find r3m when r3r=0
meas ac d3 find r3m at=100
let q_lp3 = g3/d3
echo q_lp3 = $&q_lp3

* idle supply current of the signal path
echo "filt_ac: idle transient"
tran 10u 3m 0 20u
meas tran idd avg i(vdd) from=2.5m to=3m
let idle_ua = abs(idd)*1e6
echo idle_ua = $&idle_ua

* check that IOUT is quiet while muted
echo "filt_ac: muted tone"
alterparam muted=1
reset
alter vrest dc = $restv
alter iin sin = [ 0 10n $cfv ]
tran 10u 4m 0 20u
meas tran lmax max i(vload) from=2m to=4m
meas tran lmin min i(vload) from=2m to=4m
let muted_pp_pa = (lmax - lmin)*1e12
echo muted_pp_pa = $&muted_pp_pa
.endc
.end
