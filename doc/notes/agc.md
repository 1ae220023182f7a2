# Envelope detector and Q control

The agc block turns a copy of the channel output into the eight IQ lines that set the Q of the four biquads. A splitter rectifier forms the sum sqrt(IENV^2 + 4 IBE^2) of the output copy, a log-domain lowpass averages it into the envelope, and the Q control maps the envelope onto IQ = I0 (9/16 + 7/16 tanh(ln K)). Q = I0/IQ then runs from 8 with no envelope to about 1.05 at the envelope of a 1 uA input tone. The block is built from three leaf cells (env_rectifier, env_lpf, q_control) in spice/agc.spice.

## Rectifier

env_rectifier is a single-ended geometric-mean splitter of sg13_lv_pmos devices with their bulks on their sources. IENV enters the node between MUPPER, a diode from VDD, and MLOWER, whose gate sits on a two-device reference stack fed with IBE. The loop of gate-source voltages gives I_U I_L = IBE^2 and I_L - I_U = IENV, so the output ISUM = I_U + I_L is sqrt(IENV^2 + 4 IBE^2). With IBE = 5 nA the floor is 10 nA.

MUPPER and its copy MCOPY are narrow and long (0.5/10), MLOWER is wide (20/1), and the reference stack holds one device of each geometry, so the product holds by construction. The narrow upper device keeps the input node below VDD when IENV is large and positive. At +-250 nA the node stays at least 0.107 V below VDD (ff_hot) and 0.374 V above VSS (ss_cold).

## Envelope lowpass

env_lpf is a first-order log-domain lowpass on the capacitor CENV (80 pF of cap_cmim, to VDD). ISUM is copied into the diode MLOG_IN. MLOG_CHARGE draws (ISUM I_ref / ENV) from the capacitor node, MPUSH feeds 2 I_ref into it, and MLOG_REF carries I_ref, so C n VT dENV/dt = I_ref (ISUM - ENV). MLOG_OUT and MLOG_COPY deliver ENV to the Q control and ENV_OUT to the neighbours. MLOG_REF is kept in saturation by the follower MREF_FOLLOW, and equal cascodes of minimum length give MLOG_CHARGE and MLOG_REF the same drain voltage.

I_ref and 2 I_ref come from an R-2R ladder of 25 equal nMOS units (0.15/50) whose gates all sit on the ILPF input. ILPF flows into the first two taps, which are diode-connected, so the ladder carries 4/3 ILPF. The 1/8 tap feeds the pMOS master MBIAS_P of the follower push, the 1/128 tap (MPUSH_N) feeds the push master MPUSH_P, and the 1/256 tap (MREF_SINK) is I_ref. The remaining taps and the terminating leg go to VDD. In weak inversion the ladder divides by its geometry whatever the threshold, so the sinks no longer depend on how little a single nMOS can carry at VGS = 0. With ILPF = 5 nA, I_ref is 24 pA at tt and ss_cold and 27 pA at ff_hot, and the time constant is about 100 ms at every corner. At tt this is a corner of 1.6 Hz, about f0/690.

When CLAMPB_A is low, three 0.15/40 pMOS devices in series pull the capacitor node to VDD, which is the state of zero envelope and of Q-max. Released, the stack leaks 0.38 pA at ff_hot against the 26 pA charging current there.

## Q control

q_control sums the envelopes and takes the threshold off in one node. Its own envelope is copied with weight 1/2 and each neighbour input (ENV_L1, ENV_L2, ENV_H1, ENV_H2) with weight 1/8, so the weights sum to one. A pMOS copy of 13/5 ITH (13 nA) is pushed back into the same node. The nMOS mirror in front of it uses 0.15/250 lower devices under 0.15/40 cascodes, so that its 1 nA units sit above 4 VT at ff_hot. 13 nA in this scale is half of the 10 nA rectifier floor plus a 16 nA threshold. What remains, I_CP + I_th = max(0, ENV/2 + sum/8 - 13 nA), flows through two diodes in series (the plus stack), and I0control = 2 I0C = 10 nA flows through the minus stack. With K = (I_CP + I_th)/I0control, the two stacks differ by 2 n VT ln K.

An nMOS pair with a 9 ITAIL tail turns this into a tanh with beta close to 1 at the typical corner, because the gate-source slope of the pMOS stacks and the bulk-referenced slope of the nMOS pair are nearly equal. The tail mirror is cascoded with short devices (0.15/20), so that its copy sees the drain voltage of its diode at ff_hot, where the 0.15/100 diode is not saturated. The current of the minus-gate device is added to a copy of IOFS in the IQ master (nine units of 0.45/30). A seventeen-unit copy of that master feeds the nMOS sink master, eight strings of four 0.3/100 units in parallel, and each IQ line is one such string. IQ = 1/8 × 17/9 (IOFS + 9 ITAIL (1 + tanh(ln K))/2) = 17/16 I0 (9/16 + 7/16 tanh(ln K)) before gate current. The sixteenth above the law makes up the gate current that the strings lose at Q-min (7% to 12% at ff_hot) and puts Q-max near 1/8 at tt. doc/notes/agc-iq-sinks-ff-hot.md gives the reasons for the strings. The sink master carries eight times a line's current, so the IQ lines settle with (C_master + 8 C_line) nVT/(8 IQ). From the 1920 um2 of string gates this is estimated at about 70 us at Q-max at tt (not simulated). The plus-gate device drains into MDUMP, a copy of the IQ master, so that both pair devices see the same drain voltage.

I0control is set so that K = 4 for the 1 uA tone at Q-min. The channel output then has an IENV copy of about 160 nA peak, whose envelope is 104 to 108 nA, so (108/2 - 13)/10 = 4.1.

The threshold subtracts from the envelope. In the specification's law, IQ = Itail tanh[β ln((ICP + Ith)/I0control)], Ith therefore enters with a negative sign: ICP + Ith = ENV/2 + (ENV_L1 + ENV_L2 + ENV_H1 + ENV_H2)/8 − 13/5 ITH, clipped at zero by the plus stack, which can only carry current into VSS. At rest the sum is zero and the channel sits at Q-max.

## Interface

| Port | Direction | Typical | Notes |
|---|---|---|---|
| VDD, VSS | supply | VDDI | |
| IENV | in/out | +-160 nA at the 1 uA tone | Bidirectional current into the rectifier input |
| CLAMPB_A | in | VDDI logic | Low clamps the envelope at the Q-max state |
| CLAMP_A | in | VDDI logic | Not used inside |
| ENV_L1, ENV_L2, ENV_H1, ENV_H2 | in | 0 | Neighbour envelopes into diode-connected nMOS, tied off in this channel |
| ENV_OUT | out | 10 nA at rest | Unit copy of the envelope, sourced by a pMOS, see below |
| IBE, ILPF, I0C, ITH | in | 5 nA each | Bias lines, sunk by the bias core from a 2/32 pMOS diode to VDD in each cell |
| ITAIL, IOFS | in | 7/16 I0 and 9/16 I0 | Bias lines, sunk from 2/32 pMOS diodes to VDD; their sum is I0 |
| IQ_1 to IQ_8 | out | I0/8 to I0 | Sinks of four lv nMOS units in series out of the biquads' pMOS diodes, pin from VDD - 0.6 V to VDD - 0.15 V |

Each bias line ends in a 2/32 pMOS diode, whose unit copy feeds the cell's former input structure, so the pins sit 0.2 to 0.35 V below VDD and no producer has to source current. The startup testbench reads I0 as the sum of the ITAIL and IOFS diode currents in q_control.

ENV_OUT carries the whole envelope, including the 10 nA rectifier floor, so it idles at about 10 nA. You should load it with a diode-connected nMOS input to VSS, as the neighbour inputs of q_control are. The copy stays within 2% of ENV while its node is below 0.93 V at ss_cold, 1.04 V at tt and 1.15 V at ff_hot with a 300 nA envelope, and within 0.1% at 0.4 V. Left open, the node rises to VDD and the copy turns off, which does no harm. Note that q_control removes only its own floor with ITH. With all four neighbours connected, their floors add 5 nA to the coupling sum at weight 1/8 each, which lowers the envelope threshold from 26 nA to 16 nA. Before you connect neighbours, either raise the threshold push from 13 to 18 units of ITH/5 or remove the floor from ENV_OUT.

## Envelope corner and AGC loop

The envelope corner sets the phase margin of the AGC loop. The estimate below treats the loop as the static law (gain of the channel proportional to Q^4, the Q law above, the threshold and the rectified mean of the IENV copy) times the envelope pole and the envelope response of four equal biquads, (H + H^2 + H^3 + H^4)/4 with H = 1/(1 + s Q/(pi f0)). It is a calculation, not a simulation of the channel. L0 is the loop gain at DC.

| Input tone | Q | K | L0 | 50 ms | 75 ms | 100 ms | 120 ms |
|---|---|---|---|---|---|---|---|
| 0.4 nA | 5.5 | 0.26 | 12.1 | 52 deg | 63 deg | 70 deg | 73 deg |
| 1 nA | 4.4 | 0.36 | 12.9 | 56 deg | 66 deg | 73 deg | 76 deg |
| 10 nA | 2.6 | 0.65 | 10.4 | 75 deg | 81 deg | 85 deg | 86 deg |
| 1 uA | 1.06 | 3.8 | 0.6 | below unity | below unity | below unity | below unity |

The threshold multiplies the loop gain by ENV/(ENV − 26 nA), so the loop is strongest for quiet tones just above it. The first cut used 50 ms, where the 0.4 nA tone kept only 52 degrees in this model, and the circuit overshot 1.6 to 2.3 times more than the model predicts. CENV is therefore doubled to 80 pF for a corner of about 100 ms (70 degrees for the 0.4 nA tone). In the channel, the PTAT bias makes the time constant follow R C, which spreads it by 0.83 to 1.24, so the row on agc_env holds 80 to 120 ms with bench bias lines. The price is a slower release, and the attack for a quiet tone takes about 100 ms / (1 + L0), or 8 ms.

Below the threshold the loop is open, so a quiet tone lifts the envelope with the full 100 ms corner. In agc_step at tt, a 0.4 nA tone from the released state at zero envelope took about 200 ms to bring the envelope within 1% of its settled 28 nA. The step and tone benches therefore start the envelope capacitor from an initial condition near its settled voltage and print the envelope drift over the periods that they measure.

## Testbenches

| Testbench | What it does | Figures |
|---|---|---|
| agc_law | DC sweep of IENV from 0 to 600 nA with K read from the two stack currents, the clamp swept on, and IENV at +-250 nA | iq_k025 to iq_k4, law_error_pct, qmax_clamp_off, qmax_clamp_on, qmin, k_idle, env_floor_na, env_clamped_na, iq_spread_pct, ienv_above_vss_v, ienv_below_vdd_v |
| agc_env | 1097 Hz tones of 20 and 160 nA peak after the clamp is released at 5 ms, 500 ms each | env_na, env_gain (against the rectified mean), ripple_pct, drift_pct, tau_ms (63% point after release), tau_fit_ms (from the 30% and 80% points), delay_ms (release delay), iq_ratio for each tone |
| agc_clamp | 300 ms at rest, device currents on the envelope capacitor averaged over the last 50 ms | clamp_off_pa, charge_pa, clamp_leak_pct, node_leak_pa, node_leak_pct |
| agc_idle | The three cells on two supplies, 20 ms at rest | detector_na, control_na, total_na |
| agc_follower_loop | Loop gain of the MLOG_REF follower loop on a replica biased from the cell | follower_dc_gain_db, follower_crossover_hz, follower_phase_margin_deg |
| agc_step | Whole channel, analog controls released, a tone of tone_amp (0.4 nA, and 1 nA for a second row) for 44 periods from an envelope near its settled value, then nine times more tone in phase, 110 ms in all | overshoot_pct, pre_step_drift_pct, change_over_i0, envelope_drift_pct |
| compression | Whole channel, one run from the stored rest point: a 10 nA tone for 110 periods (100.27 ms), then a tone of 1 uA in phase for 44 periods, each read over its last ten periods | out_low_na, gain_low_db, out_high_na, ratio, envelope_drift_low_pct, envelope_drift_high_pct |
| wake_burst | Whole channel, EN rises with a 10 nA (or 1 uA) tone present, CLAMP and MUTE held for 1282 periods through kit buffers, 62 ms after the release | release_ms, release_peak_na, settled_peak_na, burst_ratio, envelope_drift_pct |
| channel | Whole channel with the sequencer in d_cosim, a 10 nA tone, read over the ten periods ending 140.8 ms after the release | gain_db, output_na, release_periods, release_peak_na, settled_peak_na, envelope_drift_pct |

The block testbenches (agc_law to agc_follower_loop) sink the bias lines with ideal sources at their typical values (I0 = 2.25 nA), load every IQ line with a 2/32 pMOS diode to the supply, as a biquad does, and load ENV_OUT with a neighbour-like diode. agc_follower_loop repeats the devices of the loop because the loop cannot be opened inside env_lpf, so keep its sizes equal to those in the schematic. The step measurement fails when IQ drifts by more than 1% over the ten periods before the step, or when the settled change is below 5% of I0, which the deck reads as the sum of the ITAIL and IOFS line currents. Every block testbench sets abstol and gmin to 1e-14, because the ngspice defaults shift the picoamp currents on the envelope capacitor by several picoamps. Tighter values of 1e-15 stop agc_clamp at tt.

## Results

All figures are from the schematic netlists under `signoff sim` at the named corner, with the bias lines sunk by the testbench and the IQ lines sunk by the string sinks of q_control (commit 83a61dc), except where a table says otherwise.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IQ/I0 at zero envelope, clamp released | 0.1275 | 0.1319 | 0.1324 |
| IQ/I0 with the clamp asserted | 0.1275 | 0.1319 | 0.1322 |
| IQ/I0 at a 600 nA DC envelope input | 0.990 | 1.029 | 0.926 |
| Largest law error (percent of I0) | 0.49 | 3.25 | 6.47 |
| Envelope floor (nA) | 9.78 | 9.53 | 12.88 |
| Envelope with the clamp asserted (nA) | 0.105 | 0.107 | 0.207 |
| Input node below VDD at +250 nA (V) | 0.211 | 0.292 | 0.107 |
| Input node above VSS at -250 nA (V) | 0.544 | 0.374 | 0.726 |
| Clamp off-current over charging current (%) | not run | not run | 1.44 |
| Net leakage over charging current (%) | not run | not run | 0.09 |
| Follower loop phase margin (deg) | 88.1 | 88.3 | 88.6 |
| Envelope detector current at rest (nA) | 66.9 | not run | not run |
| Q control current at rest (nA) | 63.7 | not run | not run |
| Worst copy V_DS less 4 VT (mV) | 6.4 | -72.1 | -51.0 |
| Smallest diode V_GS less 4 VT (mV) | 16.4 | 90.4 | -70.1 |
| IQ_1 over one eighth of the master's feed, at rest | 0.978 | 1.002 | 0.985 |
| IQ_1 over one eighth of the master's feed, at 600 nA | 0.969 | 0.995 | 0.883 |

Over eight mismatch samples at tt (`signoff sim signoff/channel.toml agc_law --corner tt --samples 8 -j 2`), IQ/I0 at zero envelope runs from 0.1226 to 0.1345 (sigma 0.0033), IQ/I0 at 600 nA from 0.931 to 1.026, and the largest difference of IQ_2 to IQ_8 from IQ_1 from 1.3% to 3.6%.

The supply currents include the line diodes and their copies (about 22 nA at tt). The remaining headroom misses are listed in doc/notes/agc-headroom.md. At ss_cold they are the reference sink of the envelope ladder (MREF_SINK), the tail cascode (MTAIL_OUTC) and the envelope input cascode (MENV_OUTC), all at the 600 nA envelope input. At ff_hot they are the nanoamp nMOS diodes MSUM_IN, MENV_IN, MTAIL_IN, the IQ sink master and the pMOS diode MBIAS_P, with the copies of the first three.

The law points (IQ/I0 at the K read from the stack currents) are:

| K | Law | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.25 | 0.1765 | 0.1762 | 0.1849 | 0.1756 |
| 0.5 | 0.3000 | 0.2971 | 0.3115 | 0.2840 |
| 1 | 0.5625 | 0.5576 | 0.5808 | 0.5252 |
| 2 | 0.8250 | 0.8210 | 0.8529 | 0.7705 |
| 4 | 0.9485 | 0.9440 | 0.9811 | 0.8839 |

agc_env with the sunk bias lines and the string sinks (commit cc4ef7e at tt, 83a61dc at ss_cold and ff_hot) gives:

| Tone | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 20 nA | envelope (nA) | 16.0 | 15.7 | 19.3 |
| 20 nA | envelope over rectified mean | 0.956 | 0.936 | 1.148 |
| 20 nA | time constant, fitted (ms) | 96.5 | 93.8 | 97.0 |
| 20 nA | release delay (ms) | 1.3 | 16.1 | 5.1 |
| 20 nA | IQ/I0 | 0.127 | 0.132 | 0.134 |
| 160 nA | envelope (nA) | 105.6 | 104.1 | 111.6 |
| 160 nA | time constant, fitted (ms) | 86.3 | 82.7 | 87.3 |
| 160 nA | IQ/I0 | 0.944 | 0.978 | 0.894 |

With the string sinks, IQ/I0 at the 20 nA tone at ff_hot (0.134) agrees with the Q-max of agc_law, so the 0.193 that the earlier sinks gave there followed from their master at 43 mV of V_GS. The ripple stays below 0.05% and the drift below 0.32%.

The tone results below are from agc_env with CENV at 80 pF and the bias lines still sourced into nMOS inputs (commit 846aa5c), with all four tones.

| Tone | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 20 nA | envelope (nA) | 16.0 | 15.7 | 19.2 |
| 20 nA | envelope over rectified mean | 0.956 | 0.937 | 1.147 |
| 20 nA | time constant, fitted (ms) | 96.6 | 94.3 | 97.2 |
| 20 nA | release delay (ms) | 1.3 | 0.9 | 5.2 |
| 80 nA | time constant, fitted (ms) | 91.6 | 88.9 | 92.3 |
| 160 nA | envelope (nA) | 105.6 | 104.1 | 111.6 |
| 160 nA | time constant, fitted (ms) | 86.4 | 83.1 | 87.4 |
| 400 nA | envelope (nA) | 274.9 | 252.9 | 283.4 |
| 400 nA | time constant, fitted (ms) | 76.3 | 68.8 | 77.9 |

The ripple stays below 0.05% and the drift over the last 30 ms below 0.31% for every tone and corner.

The channel-level AGC figures at tt, from the whole channel before the bias lines were turned into sinks (commits a290fdf and the following working state), are:

| Testbench | Figure | tt |
|---|---|---|
| agc_step, 0.4 nA to 4 nA | overshoot_pct | 0.14 |
| agc_step, 0.4 nA to 4 nA | pre_step_drift_pct, envelope_drift_pct | 0.74, 0.48 |
| agc_step, 0.4 nA to 4 nA | change_over_i0 | 0.147 |
| agc_step, 1 nA to 10 nA | overshoot_pct | 0.12 |
| agc_step, 1 nA to 10 nA | pre_step_drift_pct, envelope_drift_pct | 0.09, 0.02 |
| compression | gain at 10 nA after 70 ms (dB) | 31.18 |
| compression | ratio | 5.05 |
| compression | envelope drift, 10 nA and 1 uA (%) | 0.0003, 0.48 |
| channel | gain 60 ms after the release (dB) | 31.15 |
| channel | release (periods after EN) | 1281.5 |
| channel | envelope drift (%) | 0.04 |
| channel, 10 nA | release_peak_ratio (CLAMP and MUTE together) | 41.9 |
| wake_burst, 10 nA | burst_ratio (MUTE 640 periods after CLAMP) | 42.3 |
| wake_burst, 1 uA | burst_ratio (CLAMP and MUTE together) | 16.6 |

## Mismatch

These figures are from the first cut (CENV 40 pF, sourced bias lines) and were not run again. The agc_qmax_mismatch row runs agc_law with eight mismatch samples at tt (`signoff sim signoff/channel.toml agc_law --corner tt --samples 8 -j 2`).

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| IQ/I0 at zero envelope (Q-max) | 0.1208 | 0.1299 | 0.0035 |
| Largest difference of IQ_2 to IQ_8 from IQ_1 (%) | 2.5 | 5.7 | 1.0 |
| IQ/I0 at a 600 nA DC envelope input | 0.946 | 1.004 | 0.018 |
| Largest law error (percent of I0) | 1.1 | 4.6 | 1.3 |
| Envelope floor (nA) | 7.7 | 13.5 | 1.8 |

## Known limitations

- The release delay at ss_cold is 15 to 16 ms in agc_env with the sunk bias lines, against 0.9 ms with the earlier nMOS line inputs. The cause was not looked into.
- agc_headroom misses its rows at ss_cold (copies 72 mV short of 4 VT at the 600 nA envelope input) and at ff_hot (nMOS diodes at nanoamps up to 70 mV short), so the device rules for nanoamps are not yet met inside the envelope detector and the Q control. doc/notes/agc-headroom.md lists the devices and the attempts.
- At ff_hot the IQ strings lose about 12% of a line's current to gate tunnelling at Q-min, so IQ/I0 at the 600 nA input is 0.926 there, against 0.990 at tt. The seventeenth feed unit makes up part of it.
- After the clamp is released at ff_hot, the envelope waits 4 to 6 ms before it rises (about 1 ms at tt and ss_cold). The capacitor must fall about 0.2 V from VDD, and MCHARGE_CASC, whose gate sits on ref_drain, limits the current of MLOG_CHARGE while the capacitor is near VDD. The same limit slows a large attack at ff_hot. The fitted time constant is not affected.
- The envelope gain is 0.94 to 0.96 at ss_cold and tt and 1.09 to 1.16 at ff_hot. At ff_hot the last ladder stages lose about 3% of the push-to-reference ratio to gate current, and the rectifier floor is 12.8 nA.
- Over mismatch the envelope floor spreads from 7.7 to 13.5 nA, because the envelope gain depends on the 2 to 1 ratio of the push and reference taps (0.15/50 units) and on the push mirror. This moves the threshold and the quiet end of the law. Larger ladder units would match better but lose more to gate current at ff_hot.
- The tail copy is 3% to 4% below nine times ITAIL at every corner, through gate current of its nine 0.15/100 devices. The seventeen-unit feed of the IQ sinks makes up this loss at tt, where the law error is 0.5% of I0.
- The rectifier input leaves only 0.107 V to VDD at +250 nA at ff_hot. The output stage's push device must work with that.
- The wells of MLOG_CHARGE and MLOG_REF sit on the capacitor node. Their junction to the substrate is not in the device model, so its leakage is not in agc_clamp.
- The testbenches hold the bias lines at their typical values at every corner, while the bias core makes them PTAT.
