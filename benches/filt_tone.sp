* Signal path at Q-min, 1 uA tone
.include $ROOT/spice/filter.spice

* Resolve femtoamps, because the default 1 pA tolerance stalls the nanoamp lines.
.option abstol=1e-15

.param iq=0.28125n

vdd vdd 0 {vdd}
vbias bias 0 {vdd}
vprobe probe 0 {vdd}
vmute mute 0 0
vmuteb muteb 0 {vdd}

* bias lines, IQ from the parameter iq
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
iq1 bias iq1 {iq}
iq2 bias iq2 {iq}
iq3 bias iq3 {iq}
iq4 bias iq4 {iq}
iq5 bias iq5 {iq}
iq6 bias iq6 {iq}
iq7 bias iq7 {iq}
iq8 bias iq8 {iq}

* Norton source at the input pin
vrest rest 0 0.77
iin rest iin dc 0 ac 1 sin(0 0 1k)
rn iin rest 100meg
cn iin rest 2p

xdut vdd 0 iin iout ienv mute muteb i01 i02 i03 i04 iz ib0 ib1 ib2 ib3 ib4
+ iq1 iq2 iq3 iq4 iq5 iq6 iq7 iq8 signal_path

* stimulator-input mirror and rectifier node
istand bias iout 1u
vload iout dl 0
xload dl dl 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
venv ienv 0 0.5

* copies of every state half
xpb1x1u pb1x1u xdut.xb1.g1u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb1x1u pb1x1u sink 0
xpb1x1l pb1x1l xdut.xb1.g1l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb1x1l pb1x1l sink 0
xpb1x2u pb1x2u xdut.xb1.g2u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb1x2u pb1x2u sink 0
xpb1x2l pb1x2l xdut.xb1.g2l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb1x2l pb1x2l sink 0
xpb2x1u pb2x1u xdut.xb2.g1u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb2x1u pb2x1u sink 0
xpb2x1l pb2x1l xdut.xb2.g1l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb2x1l pb2x1l sink 0
xpb2x2u pb2x2u xdut.g2u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb2x2u pb2x2u sink 0
xpb2x2l pb2x2l xdut.g2l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb2x2l pb2x2l sink 0
xpb3x1u pb3x1u xdut.xb3.g1u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb3x1u pb3x1u sink 0
xpb3x1l pb3x1l xdut.xb3.g1l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb3x1l pb3x1l sink 0
xpb3x2u pb3x2u xdut.g3u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb3x2u pb3x2u sink 0
xpb3x2l pb3x2l xdut.g3l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb3x2l pb3x2l sink 0
xpb4x1u pb4x1u xdut.xb4.g1u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb4x1u pb4x1u sink 0
xpb4x1l pb4x1l xdut.xb4.g1l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb4x1l pb4x1l sink 0
xpb4x2u pb4x2u xdut.g4u probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb4x2u pb4x2u sink 0
xpb4x2l pb4x2l xdut.g4l probe probe sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vpb4x2l pb4x2l sink 0
vsink sink 0 0.6

.control
set num_threads=1
save i(vload) v(iin) i(vpb1x1u) i(vpb1x1l) i(vpb1x2u) i(vpb1x2l) i(vpb2x1u) i(vpb2x1l) i(vpb2x2u) i(vpb2x2l) i(vpb3x1u) i(vpb3x1l) i(vpb3x2u) i(vpb3x2l) i(vpb4x1u) i(vpb4x1l) i(vpb4x2u) i(vpb4x2l)

* set the Norton return to the pin's rest voltage
echo "filt_tone: rest voltage"
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv

* find the centre frequency at Q-max
echo "filt_tone: centre frequency"
ac dec 200 300 3k
let hout = mag(i(vload))
meas ac hpk max hout
let hedge = hpk/sqrt(2)
meas ac fl when hout=hedge rise=1
meas ac fh when hout=hedge fall=1
let dh = deriv(hout)
meas ac cf when dh=0 from=$&fl to=$&fh
set cfv = $&cf
echo cf_hz = $cfv

* run the 1 uA tone at Q-min
echo "filt_tone: 1 uA tone at Q-min"
alterparam iq=2.25n
reset
alter vrest dc = $restv
alter iin sin = [ 0 1u $cfv ]
tran 2u 9m 0 5u

* set the window of four whole periods
let per = 1/$cfv
let tb = 9m - 4*per
set tbv = $&tb

* print every state half
echo "filt_tone: state halves"
meas tran mb1x1u max i(vpb1x1u) from=$tbv to=9m
meas tran nb1x1u min i(vpb1x1u) from=$tbv to=9m
let mb1x1u = mb1x1u*1e6
let nb1x1u = nb1x1u*1e9
echo b1x1u_max_ua = $&mb1x1u
echo b1x1u_min_na = $&nb1x1u
meas tran mb1x1l max i(vpb1x1l) from=$tbv to=9m
meas tran nb1x1l min i(vpb1x1l) from=$tbv to=9m
let mb1x1l = mb1x1l*1e6
let nb1x1l = nb1x1l*1e9
echo b1x1l_max_ua = $&mb1x1l
echo b1x1l_min_na = $&nb1x1l
meas tran mb1x2u max i(vpb1x2u) from=$tbv to=9m
meas tran nb1x2u min i(vpb1x2u) from=$tbv to=9m
let mb1x2u = mb1x2u*1e6
let nb1x2u = nb1x2u*1e9
echo b1x2u_max_ua = $&mb1x2u
echo b1x2u_min_na = $&nb1x2u
meas tran mb1x2l max i(vpb1x2l) from=$tbv to=9m
meas tran nb1x2l min i(vpb1x2l) from=$tbv to=9m
let mb1x2l = mb1x2l*1e6
let nb1x2l = nb1x2l*1e9
echo b1x2l_max_ua = $&mb1x2l
echo b1x2l_min_na = $&nb1x2l
meas tran mb2x1u max i(vpb2x1u) from=$tbv to=9m
meas tran nb2x1u min i(vpb2x1u) from=$tbv to=9m
let mb2x1u = mb2x1u*1e6
let nb2x1u = nb2x1u*1e9
echo b2x1u_max_ua = $&mb2x1u
echo b2x1u_min_na = $&nb2x1u
meas tran mb2x1l max i(vpb2x1l) from=$tbv to=9m
meas tran nb2x1l min i(vpb2x1l) from=$tbv to=9m
let mb2x1l = mb2x1l*1e6
let nb2x1l = nb2x1l*1e9
echo b2x1l_max_ua = $&mb2x1l
echo b2x1l_min_na = $&nb2x1l
meas tran mb2x2u max i(vpb2x2u) from=$tbv to=9m
meas tran nb2x2u min i(vpb2x2u) from=$tbv to=9m
let mb2x2u = mb2x2u*1e6
let nb2x2u = nb2x2u*1e9
echo b2x2u_max_ua = $&mb2x2u
echo b2x2u_min_na = $&nb2x2u
meas tran mb2x2l max i(vpb2x2l) from=$tbv to=9m
meas tran nb2x2l min i(vpb2x2l) from=$tbv to=9m
let mb2x2l = mb2x2l*1e6
let nb2x2l = nb2x2l*1e9
echo b2x2l_max_ua = $&mb2x2l
echo b2x2l_min_na = $&nb2x2l
meas tran mb3x1u max i(vpb3x1u) from=$tbv to=9m
meas tran nb3x1u min i(vpb3x1u) from=$tbv to=9m
let mb3x1u = mb3x1u*1e6
let nb3x1u = nb3x1u*1e9
echo b3x1u_max_ua = $&mb3x1u
echo b3x1u_min_na = $&nb3x1u
meas tran mb3x1l max i(vpb3x1l) from=$tbv to=9m
meas tran nb3x1l min i(vpb3x1l) from=$tbv to=9m
let mb3x1l = mb3x1l*1e6
let nb3x1l = nb3x1l*1e9
echo b3x1l_max_ua = $&mb3x1l
echo b3x1l_min_na = $&nb3x1l
meas tran mb3x2u max i(vpb3x2u) from=$tbv to=9m
meas tran nb3x2u min i(vpb3x2u) from=$tbv to=9m
let mb3x2u = mb3x2u*1e6
let nb3x2u = nb3x2u*1e9
echo b3x2u_max_ua = $&mb3x2u
echo b3x2u_min_na = $&nb3x2u
meas tran mb3x2l max i(vpb3x2l) from=$tbv to=9m
meas tran nb3x2l min i(vpb3x2l) from=$tbv to=9m
let mb3x2l = mb3x2l*1e6
let nb3x2l = nb3x2l*1e9
echo b3x2l_max_ua = $&mb3x2l
echo b3x2l_min_na = $&nb3x2l
meas tran mb4x1u max i(vpb4x1u) from=$tbv to=9m
meas tran nb4x1u min i(vpb4x1u) from=$tbv to=9m
let mb4x1u = mb4x1u*1e6
let nb4x1u = nb4x1u*1e9
echo b4x1u_max_ua = $&mb4x1u
echo b4x1u_min_na = $&nb4x1u
meas tran mb4x1l max i(vpb4x1l) from=$tbv to=9m
meas tran nb4x1l min i(vpb4x1l) from=$tbv to=9m
let mb4x1l = mb4x1l*1e6
let nb4x1l = nb4x1l*1e9
echo b4x1l_max_ua = $&mb4x1l
echo b4x1l_min_na = $&nb4x1l
meas tran mb4x2u max i(vpb4x2u) from=$tbv to=9m
meas tran nb4x2u min i(vpb4x2u) from=$tbv to=9m
let mb4x2u = mb4x2u*1e6
let nb4x2u = nb4x2u*1e9
echo b4x2u_max_ua = $&mb4x2u
echo b4x2u_min_na = $&nb4x2u
meas tran mb4x2l max i(vpb4x2l) from=$tbv to=9m
meas tran nb4x2l min i(vpb4x2l) from=$tbv to=9m
let mb4x2l = mb4x2l*1e6
let nb4x2l = nb4x2l*1e9
echo b4x2l_max_ua = $&mb4x2l
echo b4x2l_min_na = $&nb4x2l

* fit harmonics over four whole periods
echo "filt_tone: harmonics"
linearize i(vload)
let ts = time
let xs = i(vload)
let msk = ts ge $tbv
let xx = (xs - mean(xs*msk)/mean(msk))*msk
let tt = ts
let w = 2*pi*$cfv
let h1 = 2*sqrt((mean(xx*cos(w*tt))/mean(msk))^2 + (mean(xx*sin(w*tt))/mean(msk))^2)
let h2 = 2*sqrt((mean(xx*cos(2*w*tt))/mean(msk))^2 + (mean(xx*sin(2*w*tt))/mean(msk))^2)
let h3 = 2*sqrt((mean(xx*cos(3*w*tt))/mean(msk))^2 + (mean(xx*sin(3*w*tt))/mean(msk))^2)
let h4 = 2*sqrt((mean(xx*cos(4*w*tt))/mean(msk))^2 + (mean(xx*sin(4*w*tt))/mean(msk))^2)
let h5 = 2*sqrt((mean(xx*cos(5*w*tt))/mean(msk))^2 + (mean(xx*sin(5*w*tt))/mean(msk))^2)
let thd_pct = 100*sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1
let out_ua = h1*1e6
echo out_ua = $&out_ua
echo thd_pct = $&thd_pct

.endc
.end
