Input-referred noise at Q-max, envelope at rest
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
* The noise analysis makes its own operating point, so it runs first and the point is judged after it.

* output noise at the stimulator mirror, input-referred to the source current
noise v(load) isource dec 200 100 10k
setplot previous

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
noise v(load) isource dec 200 100 10k
setplot previous
let charge = @n.xdut.xsignal.xb3.x1.xpqu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xsw.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ise] + @n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)
end
echo op_error_pct = $&op_error_pct

* keep the spectra only from a point that is a solution, so that no figure comes from a fallback point
if op_error_pct < 2
write noise.raw onoise_spectrum inoise_spectrum
else
echo operating point is not a solution, no sweep
end
.endc
.end
