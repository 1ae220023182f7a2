# Class-AB filter and signal path

The signal path turns the bidirectional input current into a pair of positive currents, filters the pair through one bandpass and three lowpass biquads of class-AB log-domain integrators, and subtracts the last pair into IOUT. Every translinear device is an sg13_lv_pmos of W/L 60u/0.5u in 30 fingers with its bulk on its own source, the geometry of the reference pair in the bias core.

## Integrator

Each `cab_integrator` re-splits its differential input. Pushed currents into INA add to the input, and pushed currents into INB are mirrored by a cascoded nMOS pair (NSK to NSC) and taken out of INA. The splitter MU and ML keeps the product of its two outputs at (IB/2) squared, because the stack MG1 and MG2 is twice as wide as MU and ML and carries IB. The leak replica MGL beside the stack sink draws three times the stack's own floor current (the current of its devices at V_GS = 0) on top of IB, so the stack gates stay below VDD at ff_hot, where that floor is about 9 nA a unit. At tt this adds about a quarter to the stack current.

The INB pin is the source of the common-gate pMOS MCI, whose gate VBC sits two IB diode drops (PC1, PC2) below VDD, and the mirror diode NSK takes its current from MCI's drain. The pin therefore rests within about 0.3 V of the state gates of the copies that feed it, which keeps their gate-drain tunnelling far below IQ/2.

Each half holds its state on a 10 pF cmim capacitor at the gate of its state copies (GU, GL). The lower half draws I0 I_u/x_l from GL through MBL, whose gate sits one I0 drop (MDL) below the splitter gate XG. The upper half draws I0 I_l/x_u from GU through MBU, whose gate sits one I0 drop (MDU) below the gate of MAU, a diode that carries the lower splitter current through the cascoded nMOS mirror NRK to NRC. Each half receives IQ/2 from its own line (PQU, PQL), because two cells share each line. Each half also receives one thirtieth of the opposite state from a single finger of the state device with its gate on the other state node (SXU from GL into GU, SXL from GU into GL), so

C n VT dx_u/dt = I0 d_u - (IQ/2) x_u - x_u x_l/30
C n VT dx_l/dt = I0 d_l - (IQ/2) x_l - x_u x_l/30

hold with d_u and d_l the re-split input halves. The product term is the same in both equations, so it cancels from the difference x_u - x_l, which alone carries the signal, and only damps the common mode (doc/notes/state-common-mode.md). Without it the common mode follows the rectified signal with a DC gain of 2 I0/IQ, 16 at Q-max, and the unequal paths of the halves turn it into output DC. Nothing that is proportional to a state is cancelled by another current, so the damping is a ratio of mirror currents and a mismatch moves it by the mismatch of that ratio. The copies OU1, OU2, OL1 and OL2 feed the other integrators.

While CLAMPB is low, SW joins GU and GL, which holds the state at balance (x_u = x_l) while the common mode settles. The sequencer holds CLAMP high through the count, so every state leaves the count from balance.

## Biquads

In `biquad_lp` both integrators lose IQ/2 a half. With a = IQ/(2 I0) the pole pair has w0 = (I0/n C VT) sqrt(1 + a^2) and Q = sqrt(1 + a^2)/(2a), so Q = 8.03 at IQ = I0/8 and Q = 1.12 at IQ = I0. The first integrator takes the input pair and the opposite halves of the second state, the second takes the first state. In `biquad_bp` the cell `pair_scaler` adds one tenth of the second state to the output pair, which places the zero at w0/10. The IZ line only loads a diode there.

Each of the first three biquads' upper outputs reaches the next INA pin through a pMOS cascode in the signal path, whose gate sits on the next stage's IB pin. Without it, the next pin's swing reaches the state gate through the copy's gate-drain capacitance and tunnelling and cancels the damping of the chain (doc/notes/interstage-feedback.md). The last biquad's two copies reach the output stage without cascodes, the upper one into the mirror diode NLD and the lower one into IOUT, so that both sit 0.3 V to 0.8 V above VSS and copy alike. A 60/0.5 copy with 0.13 V and 0.63 V across it differs by about 5% at 1.5 uA, so a cascode on the upper copy alone turned the state common mode into output DC, and a cascode on both lowered the last biquad's Q-max from 7.95 to 7.66 at tt (doc/notes/state-common-mode.md).

The input splitter (`gms_split`) inverts the signal, and `out_stage` is connected with its halves swapped, so IOUT follows IIN. The output stage takes the lower half out of IOUT through a thick-oxide nMOS mirror (sg13_hv_nmos 4/4, NLD and NLC). Its diode sits at 0.27 V to 0.82 V from 1 nA to 1.5 uA over the corners, so it is saturated like its copy, and the pair copies within 2.5% for IOUT from 0.3 V to 0.9 V. The thin-oxide 4/2 pair it replaced had its diode at 14 mV to 143 mV at 6.5 nA and copied 1.18 to 4.9 times that current (scratch deck of the pair alone, copy drain at 0.3 V to 0.9 V). While MUTE_A is high, the input splitter dumps both of its outputs to VSS and IOUT is disconnected.

## Interface

| Port | Direction | Level at tt | Notes |
|---|---|---|---|
| IIN | bidirectional current | 0.87 V rest | 0.59 V at ss_cold |
| IOUT | bidirectional current | 0.3 V to VDD - 0.3 V | |
| IENV | bidirectional current | | (x_u - x_l)/8 |
| MUTE_A, MUTEB_A | input | VDDI logic | High on MUTE_A mutes |
| CLAMP_A, CLAMPB_A | input | VDDI logic | Low on CLAMPB_A holds every state at balance |
| I0_1 to I0_4 | bias current, sunk from the pin | VDD - 0.3 V | About 2.03 nA, into two pMOS 2/32 diodes in parallel (one per integrator) |
| IB_0 | bias current, sunk from the pin | VDD - 0.35 V | 5 nA, input splitter |
| IB_1 to IB_4 | bias current, sunk from the pin | VDD - 0.3 V | 5 nA, into two diodes in parallel |
| IQ_1 to IQ_8 | bias current, sunk from the pin | VDD - 0.2 V | IQ_(2k-1) damps the upper halves and IQ_(2k) the lower halves of biquad k, half in each integrator |
| IZ | bias current, sunk from the pin | | Terminated in a diode |

Every bias line must be sunk from its pin by a producer that keeps its current with the pin anywhere from VDD - 0.6 V to VDD - 0.15 V.

## Testbenches

| Testbench | Contents | Figures |
|---|---|---|
| filt_biquad | Input splitter and one lowpass biquad, lines sunk at the bias core's currents, Norton input | op_error_pct, q_max, q_min, f0_hz, q_ring, idle_na, settle_err_pct and ring_1ms_na after a start from zero, every state half at a 1 uA tone at Q-min and a 100 pA tone at Q-max |
| filt_stack_loop | Replicas of the integrator and input splitter bias stacks, each loop opened at its follower gate | integrator_pm_deg, splitter_pm_deg |
| headroom | Input splitter, one lowpass biquad and the output stage at Q-min, input at +5 uA and -5 uA | headroom_mv and the device that sets it, diode_vgs_mv |
| ac_qmax | Whole channel at rest, CLAMP low | cf_hz, peak_gain_db, bandwidth_hz, op_error_pct, q_bp, q_lp2, q_lp3, q_lp4, q_spread_pct |

The AC benches take their operating point from a transient of 60 ms or more (`optran`), because Newton iteration does not converge at ss_cold and the default fallback stops after 10 us, long before the states settle. op_error_pct compares the charge current of one upper state with its loss current, which are equal only at a true operating point. The lower states are not used for this, because the copies that feed the INB pins draw a little gate current from them (doc/notes/state-gate-current.md).

## Results

These figures come from `signoff sim signoff/channel.toml filt_biquad` and `headroom` at each corner on the schematic netlists of the commit that adds the 3 pF stack capacitors (build/signoff/fb4_CORNER and hr4_CORNER). The runs took 3.8 min at tt, 2.1 min at ss_cold and 8.0 min at ff_hot, well over the aim of about a minute for this bench, because the operating point now settles in 10 us steps.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Q-max (.ac) | 7.14 | 8.38 | 3.61 |
| Q-min (.ac) | 1.204 | 1.239 | 1.100 |
| Q-max from the ring | 7.05 | 7.89 | 3.71 |
| f0 at Q-max | 950 Hz | 978 Hz | 815 Hz |
| op_error_pct | 0.60 | 1.15 | 0.40 |
| Supply current at rest, splitter and biquad | 391 nA | 293 nA | 3.69 uA |
| headroom_mv (worst V_DS - 4 VT) | -72 (NRC) | -88 (splitter ML) | -104 (splitter MC) |
| diode_vgs_mv (smallest line diode) | 189 | 236 | 129 |

Sixteen mismatch samples at tt (`--samples 16`, build/signoff/fb_mm, on the commit before the 3 pF capacitors) gave Q-max from 6.48 to 7.63 and a ring Q from 6.30 to 8.74, with no growing ring, and every sample found its operating point. Sample 13, which had stopped in its transient operating point before, now gives Q-max 6.77.

Since the 3 pF stack capacitors and the stronger SB follower were added, settle_err_pct at tt reads 44% instead of 15% after a start from zero, which the clamp hides after a wake-up as before.

At ss_cold the headroom is short in the input splitter's ML with the input at 5 uA, in the cascoded nMOS mirrors NSC and NRC (a stack of two nMOS gate drops at 1.6 uA), and in the IQ sources of the small half, whose state gate then sits near VDD.

## Open problems

- At ff_hot Q-max reads 3.64. The stacks no longer collapse, but the splitter halves rest near the 9 nA floor of the wide devices, every state idles near 1 uA, and the follower pull-ups of MU and MAU run in triode (doc/notes/filter-ff-hot-floor.md).
- The common mode of a state settles with (IQ/2)/(n C VT), 2.3 ms at Q-max, so the standing currents are not within 2% of final 1 ms after a start from zero. The clamp holds every state at balance during the count, which hides this after a wake-up.
- The states idle at about 40 nA at Q-max, four times the plan's 10 nA, because the splitter's rest current (IB/2) sets the rest of a half to I0 (IB/2)/(IQ/2).
