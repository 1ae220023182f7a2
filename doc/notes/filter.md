# Class-AB filter and signal path

The signal path turns the bidirectional input current into a pair of positive currents, filters the pair through one bandpass and three lowpass biquads built from eight class-AB log-domain integrators, and subtracts the last pair into IOUT. All translinear devices are sg13_lv_pmos with the bulk tied to the source, so the slope factor in w0 = I0/(n C VT) is the one of the PTAT reference.

## Integrator

Each `cab_integrator` starts with a balanced splitter on its input node INA. Pushed currents into INA add to the input, and pushed currents into INB are mirrored by a cascoded nMOS pair and taken out of INA, so the integrator's input is i = I(INA) - I(INB). The splitter keeps the product of its two outputs at I_B squared (the stack MG1, MGF and MG2 sets the product, MU and ML carry the outputs). Every diode in the splitter and its stack is regulated by a pMOS follower (MF, MFU, MGF, MG2F), because a plain lv diode at 25 pA has only 10 mV across it. The drain nodes D2 and N1D of the stack each carry a 1 pF cap_cmim to VSS, so that the drain node is the dominant pole of its follower loop. Without them both stack loops oscillate near 180 kHz. The same holds for the stack in `gms_split`.

Each half holds its state on a 10 pF cmim capacitor at the gate of its state copies (GU, GL). A constant current I0 + IQ flows into that gate and MB draws I0 p/x out of it, so the half obeys C n VT dx/dt = I0 p - (I0 + IQ) x. A copy of each half (MXU into INA, MXL into INB) cancels the unit loss, which leaves IQ/I0 as the damping of the difference x = x_u - x_l. The copy is 5% short of unity (57 um against 60 um). This ratio was trimmed on the biquad testbench at tt and covers the systematic loss and the node lag of the loop, which were not separated. The damping of a biquad therefore enters as a loss current and needs no separate scaled copy. The two remaining copies of each half (OU1, OU2, OL1, OL2) feed the other integrators.

## Biquads and signal path

In `biquad_lp` the first integrator gets the input pair, the opposite halves of the second state and the damping lines IQU and IQL. The second integrator gets the first state and no damping. In `biquad_bp` the cell `pair_scaler` takes IZ out of each half of the first integrator's loss and adds it to the second, so that the first state itself carries the zero at IZ/(n C VT) and the damping stays IQ/I0. This moves the pole frequency by about 4% at Q-min and by less than 0.3% at Q-max.

The input splitter (`gms_split`) inverts the signal, and `out_stage` is connected with its halves swapped, so IOUT follows IIN. While MUTE_A is high, the input splitter dumps both of its outputs to VSS, the filter rings down from rest, and IOUT is disconnected. IENV carries one eighth of the output and is not muted.

## Interface

| Port | Direction | Level at tt | Notes |
|---|---|---|---|
| IIN | bidirectional current | 0.87 V rest | Rest voltage 0.59 V at ss_cold |
| IOUT | bidirectional current | 0.3 V to VDD - 0.3 V | Sized for this range, compliance not yet simulated |
| IENV | bidirectional current | | (x_u - x_l)/8 |
| MUTE_A, MUTEB_A | input | VDDI logic | High on MUTE_A mutes |
| I0_1 to I0_4 | bias current in | 0.24 V | 2.25 nA, into two cascoded nMOS diodes in parallel (one per integrator) |
| IB_0 | bias current in | 0.35 V | 5 nA, input splitter |
| IB_1 to IB_4 | bias current in | 0.29 V | 5 nA, into two cascoded diodes in parallel |
| IQ_1 to IQ_8 | bias current in | 0.17 V at I0/8 | IQ_(2k-1) damps the upper half and IQ_(2k) the lower half of biquad k |
| IZ | bias current in | | I0/10, into one cascoded diode in `pair_scaler` |

Every bias line must be sourced from VDD into its pin. The pins sit at one or two nMOS gate voltages, so the producer needs about 0.5 V of compliance at ss_cold.

## Testbenches

| Testbench | Contents | Figures |
|---|---|---|
| filt_biquad | Input splitter and one lowpass biquad, bench bias lines, Norton input | q_max, q_min, f0_hz, peak_gain_db, q_ring, idle_na, settle_err_pct and ring_1ms_na after a start from zero, every state half at a 1 uA tone at Q-min and a 100 pA tone at Q-max |
| filt_ac | Whole signal path at Q-max with a stimulator-input mirror on IOUT | cf_hz, peak_gain_db, q_bp, q_lp2, q_lp3, idle_ua, muted_pp_pa |
| filt_tone | Whole signal path, 1 uA tone at the Q-max centre frequency with IQ = I0 | thd_pct over four whole periods, every state half |
| filt_stack_loop | Replica of the integrator and input splitter bias stacks, each loop opened at its follower gate | integrator_pm_deg and splitter_pm_deg (the worse of the D2 and N1D loops), crossover frequencies |

The biquad testbench takes the first state from the biquad's X1U and X1L copies, which the signal path ties to VDD. The signal-path testbenches read the inner gates. The filt_ac testbench found no operating point at ss_cold.

## Results

All figures come from the schematic netlists.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| filt_stack_loop integrator stack phase margin | 88.4 deg at 11.9 kHz | 84.8 deg at 12.1 kHz | 90.4 deg at 10.2 kHz |
| filt_stack_loop input splitter stack phase margin | 94.9 deg at 12.4 kHz | 92.8 deg at 12.7 kHz | 94.8 deg at 11.3 kHz |
| filt_biquad Q-max (.ac) | 8.18 | 6.47 | 0.37, latched |
| filt_biquad Q-max (ring) | 8.19 | 6.44 | |
| filt_biquad Q-min | 1.07 | 1.06 | 0.38, latched |
| filt_biquad f0 | 1114 Hz | 1115 Hz | |
| filt_biquad common mode at 1 ms after a start from zero, against 4 ms | 2.6% | 14.2% | |
| filt_biquad supply current at idle | 185 nA | 165 nA | 514 nA |
| filt_ac centre frequency | 1100 Hz | no operating point | no operating point |
| filt_ac peak gain | 74.9 dB | | |
| filt_ac biquad Q (bandpass, lowpass 2, lowpass 3) | 9.7, 8.5, 8.6 | | |
| filt_ac signal-path supply current at idle | 0.59 uA | | |
| filt_ac IOUT peak-to-peak while muted, 10 nA tone | below print resolution | | |
| filt_tone THD | 2.4% | no operating point | no operating point |
| filt_tone largest state half | 1.07 uA | | |
| filt_tone smallest state half | 1.16 nA | | |

At ff_hot the biquad testbench settles with the input pin at 1.28 V, so none of its figures is valid.

Eight mismatch samples of filt_biquad at tt give Q-max from 3.36 to 57 (3.36, 3.83, 3.41, 4.98, 8.22, 57, 3.97, 13.1), and the ring of the sample at 57 grows.

## Open problems

- The damping spread over mismatch is several times too large, and one of eight samples oscillates.
- At ff_hot the biquad settles in a latched state. The upper input mirror (NRK to NRC) has its diode at 20 mV and copies about three times the splitter output.
- The signal path has no DC operating point at ss_cold, and at ff_hot it has none either.
- The standing currents are not within 2% of final 1 ms after a start from zero (14% at ss_cold).
- The zero scaler is not a translinear scaler. It moves the IZ line between the losses.
