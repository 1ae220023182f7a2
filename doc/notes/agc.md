# Envelope detector and Q control

The agc block turns a copy of the channel output into the eight IQ lines that set the Q of the four biquads. A splitter rectifier forms the sum sqrt(IENV^2 + 4 IBE^2) of the output copy, a log-domain lowpass averages it into the envelope, and the Q control maps the envelope onto IQ = I0 (9/16 + 7/16 tanh(ln K)). Q = I0/IQ then runs from 8 with no envelope to about 1.05 at the envelope of a 1 uA input tone. The block is built from three leaf cells (env_rectifier, env_lpf, q_control) in spice/agc.spice.

## Rectifier

env_rectifier is a single-ended geometric-mean splitter of sg13_lv_pmos devices with their bulks on their sources. IENV enters the node between MUPPER, a diode from VDD, and MLOWER, whose gate sits on a two-device reference stack fed with IBE. The loop of gate-source voltages gives I_U I_L = IBE^2 and I_L - I_U = IENV, so the output ISUM = I_U + I_L is sqrt(IENV^2 + 4 IBE^2). With IBE = 5 nA the floor is 10 nA.

MUPPER and its copy MCOPY are narrow and long (0.5/10), MLOWER is wide (20/1), and the reference stack holds one device of each geometry, so the product holds by construction. The narrow upper device keeps the input node below VDD when IENV is large and positive. At +-250 nA the node stays at least 0.107 V below VDD (ff_hot) and 0.374 V above VSS (ss_cold).

## Envelope lowpass

env_lpf is a first-order log-domain lowpass on the capacitor CENV (40 pF of cap_cmim, to VDD). ISUM is copied into the diode MLOG_IN. MLOG_CHARGE draws (ISUM I_ref / ENV) from the capacitor node, MPUSH feeds 2 I_ref into it, and MLOG_REF carries I_ref, so C n VT dENV/dt = I_ref (ISUM - ENV). MLOG_OUT and MLOG_COPY deliver ENV to the Q control and ENV_OUT to the neighbours. MLOG_REF is kept in saturation by the follower MREF_FOLLOW, and equal cascodes give MLOG_CHARGE and MLOG_REF the same drain voltage.

I_ref is derived from ILPF through 280 pMOS units and a 0.15/500 nMOS master. It is 17 pA at tt and ss_cold and about 85 pA at ff_hot, where the nMOS sinks cannot go lower. The time constant is therefore 53 to 80 ms at tt and ss_cold and about 17 ms at ff_hot (see the tables below). At tt this is a corner near 2 Hz, about f0/500.

When CLAMPB_A is low, three 0.15/10 pMOS devices in series pull the capacitor node to VDD, which is the state of zero envelope and of Q-max. Released, the stack leaks 0.1 pA at ff_hot against the 85 pA charging current there.

## Q control

q_control sums the envelopes and takes the threshold off in one node. Its own envelope is copied with weight 1/2 and each neighbour input (ENV_L1, ENV_L2, ENV_H1, ENV_H2) with weight 1/8, so the weights sum to one. A pMOS copy of 13/5 ITH (13 nA) is pushed back into the same node. 13 nA in this scale is half of the 10 nA rectifier floor plus a 16 nA threshold. What remains, I_CP + I_th = max(0, ENV/2 + sum/8 - 13 nA), flows through two diodes in series (the plus stack), and I0control = 2 I0C = 10 nA flows through the minus stack. With K = (I_CP + I_th)/I0control, the two stacks differ by 2 n VT ln K.

An nMOS pair with a 9 ITAIL tail turns this into a tanh with beta close to 1, because the gate-source slope of the pMOS stacks and the bulk-referenced slope of the nMOS pair are nearly equal (the law error at tt is 0.6% of I0). The current of the minus-gate device is added to a copy of IOFS in the IQ master (nine units), and each IQ line is a two-unit copy, so IQ = 2/9 (IOFS + 9 ITAIL (1 + tanh(ln K))/2) = I0 (9/16 + 7/16 tanh(ln K)). The plus-gate device drains into MDUMP, a copy of the IQ master, so that both pair devices see the same drain voltage.

I0control is set so that K = 4 for the 1 uA tone at Q-min. The channel output then has an IENV copy of about 160 nA peak, whose envelope is 104 to 108 nA, so (108/2 - 13)/10 = 4.1.

## Interface

| Port | Direction | Typical | Notes |
|---|---|---|---|
| VDD, VSS | supply | VDDI | |
| IENV | in/out | +-160 nA at the 1 uA tone | Bidirectional current into the rectifier input |
| CLAMPB_A | in | VDDI logic | Low clamps the envelope at the Q-max state |
| CLAMP_A | in | VDDI logic | Not used inside |
| ENV_L1, ENV_L2, ENV_H1, ENV_H2 | in | 0 | Neighbour envelopes into diode-connected nMOS, tied off in this channel |
| ENV_OUT | out | 10 nA at rest | Unit copy of the envelope, sourced by a pMOS |
| IBE, ILPF, I0C, ITH | in | 5 nA each | Bias lines into diode-connected nMOS |
| ITAIL, IOFS | in | 7/16 I0 and 9/16 I0 | Bias lines into diode-connected nMOS |
| IQ_1 to IQ_8 | out | I0/8 to I0 | pMOS outputs into the biquads' diodes |

## Envelope corner and AGC loop

The envelope corner sets the phase margin of the AGC loop. The estimate below treats the loop as the static law (gain of the channel proportional to Q^4, the Q law above, the threshold and the rectified mean of the IENV copy) times the envelope pole and the envelope response of four equal biquads, (H + H^2 + H^3 + H^4)/4 with H = 1/(1 + s Q/(pi f0)). It is a calculation, not a simulation of the channel. L0 is the loop gain at DC.

| Input tone | Q | K | L0 | Margin, f0/40 | Margin, tt (75 ms) | Margin, ff_hot (17.5 ms) |
|---|---|---|---|---|---|---|
| 0.4 nA | 5.5 | 0.26 | 12.1 | 15 deg | 63 deg | 27 deg |
| 1 nA | 4.4 | 0.36 | 12.9 | 15 deg | 66 deg | 29 deg |
| 10 nA | 2.6 | 0.65 | 10.4 | 24 deg | 81 deg | 49 deg |
| 1 uA | 1.06 | 3.8 | 0.6 | below unity | below unity | below unity |

The threshold multiplies the loop gain by ENV/(ENV - 26 nA), so the loop is strongest for quiet tones just above it. With the time constants measured at tt and ss_cold the estimate gives more than 60 degrees. At ff_hot it gives only 27 to 29 degrees for tones of 1 nA and below, so you should expect overshoot in an AGC step there until I_ref is brought down at that corner or CENV is made larger. An 80 pF capacitor would give about 35 ms and 43 to 46 degrees there, at twice the area and twice the settling time at tt.

## Testbenches

| Testbench | What it does | Figures |
|---|---|---|
| agc_law | DC sweep of IENV from 0 to 600 nA with K read from the two stack currents, the clamp swept on, and IENV at +-250 nA | iq_k025 to iq_k4, law_error_pct, qmax_clamp_off, qmax_clamp_on, qmin, k_idle, env_floor_na, env_clamped_na, iq_spread_pct, ienv_above_vss_v, ienv_below_vdd_v |
| agc_env | 1097 Hz tones of 20, 80, 160 and 400 nA peak after the clamp is released at 5 ms, 500 ms each | env_na, env_gain (against the rectified mean), ripple_pct, drift_pct, tau_ms, iq_ratio for each tone |
| agc_clamp | 20 ms at rest, device currents on the envelope capacitor | clamp_off_pa, charge_pa, clamp_leak_pct, node_leak_pa, node_leak_pct |
| agc_idle | The three cells on two supplies, 20 ms at rest | detector_na, control_na, total_na |
| agc_follower_loop | Loop gain of the MLOG_REF follower loop on a replica biased from the cell | follower_dc_gain_db, follower_crossover_hz, follower_phase_margin_deg |

Each testbench drives the bias lines from ideal sources at their typical values (I0 = 2.25 nA), loads every IQ line with a 0.5/10 diode and ENV_OUT with a neighbour-like diode. agc_follower_loop repeats the devices of the loop because the loop cannot be opened inside env_lpf, so keep its sizes equal to those in the schematic.

## Results

All figures are from the schematic netlists under `signoff sim` at the named corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IQ/I0 at zero envelope, clamp released | 0.1233 | 0.1240 | 0.1276 |
| IQ/I0 with the clamp asserted | 0.1233 | 0.1240 | 0.1286 |
| IQ/I0 at a 600 nA DC envelope input | 0.994 | 0.983 | 1.101 |
| Largest law error (percent of I0) | 0.58 | 1.21 | 10.1 |
| Envelope floor (nA) | 9.99 | 9.78 | 12.07 |
| Envelope with the clamp asserted (nA) | 0.047 | 0.042 | 0.269 |
| Input node below VDD at +250 nA (V) | 0.211 | 0.292 | 0.107 |
| Input node above VSS at -250 nA (V) | 0.544 | 0.374 | 0.726 |
| Clamp off-current over charging current (%) | 0.12 | 0.011 | 0.12 |
| Net leakage over charging current (%) | 0.35 | 0.19 | 0.13 |
| Charging current I_ref (pA) | 16.7 | 15.8 | 85.5 |
| Follower loop phase margin (deg) | 88.5 | 88.7 | 82.8 |
| Envelope detector current at rest (nA) | 50.6 | 50.0 | 59.7 |
| Q control current at rest (nA) | 40.4 | 40.3 | 45.7 |

The law points (IQ/I0 at the K read from the stack currents) are:

| K | Law | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.25 | 0.1765 | 0.1734 | 0.1746 | 0.1826 |
| 0.5 | 0.3000 | 0.2942 | 0.2953 | 0.3155 |
| 1 | 0.5625 | 0.5568 | 0.5527 | 0.6104 |
| 2 | 0.8250 | 0.8236 | 0.8132 | 0.9105 |
| 4 | 0.9485 | 0.9482 | 0.9364 | 1.0495 |

The tone results are:

| Tone | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 20 nA | envelope (nA) | 16.5 | 16.2 | 18.3 |
| 20 nA | envelope over rectified mean | 0.982 | 0.964 | 1.089 |
| 20 nA | time constant (ms) | 77.3 | 79.7 | 17.7 |
| 20 nA | ripple (%) | 0.017 | 0.019 | 0.060 |
| 20 nA | drift over the last 30 ms (%) | 0.095 | 0.117 | 0.000 |
| 20 nA | IQ/I0 | 0.123 | 0.124 | 0.128 |
| 80 nA | envelope (nA) | 53.5 | 52.9 | 54.4 |
| 80 nA | envelope over rectified mean | 1.019 | 1.007 | 1.037 |
| 80 nA | time constant (ms) | 72.1 | 72.5 | 18.0 |
| 80 nA | ripple (%) | 0.018 | 0.019 | 0.075 |
| 80 nA | drift over the last 30 ms (%) | 0.085 | 0.101 | 0.000 |
| 80 nA | IQ/I0 | 0.698 | 0.673 | 0.804 |
| 160 nA | envelope (nA) | 107.8 | 106.6 | 107.8 |
| 160 nA | envelope over rectified mean | 1.049 | 1.037 | 1.048 |
| 160 nA | time constant (ms) | 66.8 | 65.2 | 17.7 |
| 160 nA | ripple (%) | 0.018 | 0.017 | 0.068 |
| 160 nA | drift over the last 30 ms (%) | 0.075 | 0.087 | 0.000 |
| 160 nA | IQ/I0 | 0.950 | 0.936 | 1.053 |
| 400 nA | envelope (nA) | 279.1 | 265.7 | 276.6 |
| 400 nA | envelope over rectified mean | 1.094 | 1.042 | 1.084 |
| 400 nA | time constant (ms) | 57.2 | 53.3 | 16.9 |
| 400 nA | ripple (%) | 0.014 | 0.014 | 0.061 |
| 400 nA | drift over the last 30 ms (%) | 0.059 | 0.067 | 0.000 |
| 400 nA | IQ/I0 | 0.991 | 0.979 | 1.096 |

## Known limitations

- At ff_hot I_ref is five times its typical value, so the envelope time constant and the estimated AGC phase margin for quiet tones are low there.
- At ff_hot the tail of the OTA is 10% high, which makes IQ/I0 reach 1.10 at Q-min and gives the 10% law error. The Q-max end is not affected.
- The rectifier input leaves only 0.107 V to VDD at +250 nA at ff_hot. The output stage's push device must work with that.
- The wells of MLOG_CHARGE and MLOG_REF sit on the capacitor node. Their junction to the substrate is not in the device model, so its leakage is not in agc_clamp.
- The testbenches hold the bias lines at their typical values at every corner, while the bias core makes them PTAT.
- No mismatch run has been made. Q-max depends on one IOFS mirror and on the 9 to 2 ratio of the IQ master and its copies.
