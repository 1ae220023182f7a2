Centre frequency at Q-max, envelope at rest
.param vdda_start={vdd} ramp=1u en_start={vddd} en_on=1 clamp_start=0 clamp_off=1 mute_start=0 mute_off=1
.param tone_amp=0 tone_freq=1097 tone_start=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls.spice

.control
set num_threads=1

* The operating point comes from benches/settled.py: Newton iteration from the channel's stored
* rest point, set as nodesets. Where there is none (at ff_hot) or Newton iteration fails from it,
* the point comes from a transient of 25 ms in 1 us steps from zero (optran), because Newton
* iteration diverges from its default start on any two integrators in cascade, and steps above
* 1 us stop at the servo node. At ss_cold the states need about 42 ms to recover from that start,
* so an unsettled point gets a second transient of 45 ms.
* CLAMP stays low, so the states run and the envelope rests at zero, which is the Q-max state.
* The sweep makes its own operating point, so it runs first and the point is judged after it.

* sweep the transimpedance into the output mirror and the state gates
save i(vsense) v(xdut.xsignal.xb1.g1u) v(xdut.xsignal.xb1.g1l) v(xdut.xsignal.xb1.g2u) v(xdut.xsignal.xb1.g2l) v(xdut.xsignal.g2u) v(xdut.xsignal.g2l) v(xdut.xsignal.g3u) v(xdut.xsignal.g3l) v(xdut.xsignal.g4u) v(xdut.xsignal.g4l)
ac dec 200 100 10k

* judge the point by the net current into the third biquad's first upper state
* The idle copy MO2U has its drain on VDD and tunnels about 7 pA into the state at tt, so the
* copies' gate currents count with the IQ copy. All terminal currents point into the state node.
let charge = @n.xdut.xsignal.xb3.x1.xpqu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xsw.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ise] + @n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)
* settle longer where the first point is not a solution
if op_error_pct >= 2
echo "operating point not settled after 25 ms, second transient of 45 ms"
optran 0 0 0 1u 45m 0
ac dec 200 100 10k
let charge = @n.xdut.xsignal.xb3.x1.xpqu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xsw.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ise] + @n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)
end
echo op_error_pct = $&op_error_pct

* keep the sweep only from a point that is a solution, so that no figure comes from a fallback point
if op_error_pct < 2
write ac.raw i(vsense)

* Q of each biquad from its own states, whose gate voltages follow the state currents
let y1 = v(xdut.xsignal.xb1.g1u) - v(xdut.xsignal.xb1.g1l)
let b1 = y1 + 0.1*(v(xdut.xsignal.xb1.g2u) - v(xdut.xsignal.xb1.g2l))
let y2 = v(xdut.xsignal.g2u) - v(xdut.xsignal.g2l)
let y3 = v(xdut.xsignal.g3u) - v(xdut.xsignal.g3l)
let y4 = v(xdut.xsignal.g4u) - v(xdut.xsignal.g4l)

* bandpass: first state against the input, Q from its half-power width
let m1 = mag(y1)
meas ac m1pk max m1
let m1h = m1pk/sqrt(2)
meas ac f1lo when m1=$&m1h rise=1
meas ac f1hi when m1=$&m1h fall=last
let q_bp = sqrt(f1lo*f1hi)/(f1hi - f1lo)
echo q_bp = $&q_bp

* lowpass: gain where the real part crosses zero over the gain at 100 Hz
let h2 = y2/b1
let r2 = real(h2)
let m2 = mag(h2)
meas ac f2 when r2=0 from=300 to=5k
meas ac a2 find m2 at=100
meas ac p2 find m2 at=$&f2
let q_lp2 = p2/a2
echo q_lp2 = $&q_lp2
let h3 = y3/y2
let r3 = real(h3)
let m3 = mag(h3)
meas ac f3 when r3=0 from=300 to=5k
meas ac a3 find m3 at=100
meas ac p3 find m3 at=$&f3
let q_lp3 = p3/a3
echo q_lp3 = $&q_lp3
let h4 = y4/y3
let r4 = real(h4)
let m4 = mag(h4)
meas ac f4 when r4=0 from=300 to=5k
meas ac a4 find m4 at=100
meas ac p4 find m4 at=$&f4
let q_lp4 = p4/a4
echo q_lp4 = $&q_lp4

* spread of the four Q-max values
let qhi = max(max(q_bp, q_lp2), max(q_lp3, q_lp4))
let qlo = min(min(q_bp, q_lp2), min(q_lp3, q_lp4))
let q_spread_pct = 100*(qhi/qlo - 1)
echo q_spread_pct = $&q_spread_pct
else
echo operating point is not a solution, no sweep
end
.endc
.end
