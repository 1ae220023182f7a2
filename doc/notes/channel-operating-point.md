# Operating point of the whole channel

With the rebuilt integrators, the sinking bias lines and the sinking IQ copies joined in one netlist, Newton iteration, gmin stepping and source stepping all fail for the whole channel. The benches at rest and at Q-max therefore take their operating point by Newton iteration from a stored rest point: `make points` runs a plain transient of 45 ms from ngspice's default start and keeps the Newton solution from its last point in `benches/points/`, and `benches/settled.py` gives it to each run as nodesets. Where there is no stored point or Newton iteration fails from it, as at ff_hot, a run falls back to a transient for the operating point (`optran`) of 25 ms in 1 us steps (doc/notes/ci-time.md). They keep a sweep only when op_error_pct is below 2%. That figure is the net current into the third biquad's first upper state over the current that charges it, so it is zero at a true operating point and equals the state capacitor's current anywhere else.

## Where Newton iteration fails
Scratch decks at tt, each with a plain `op`, located the failure:

| Circuit | Plain `op` |
|---|---|
| Bias core and header, every line into a pMOS diode | converges at once (I0 lines 2.03 nA, IB lines 5.07 nA, 185 nA from VDDA) |
| Input splitter alone, outputs on a 0.9 V sink | converges |
| One cab_integrator, ideal input currents and bias lines | converges after dynamic gmin stepping |
| Two cab_integrators on shared ideal lines, each fed by ideal inputs | converges after dynamic gmin stepping |
| Two cab_integrators in cascade, one's output copies into the other's inputs | fails |
| Splitter and one lowpass or bandpass biquad, ideal bias | fails |
| Signal path alone, ideal bias | fails |
| Whole channel with a fixed 0.86 V return in place of the servo, with or without the AGC loop | fails, every node NaN |

Raising IQ to Q = 1 does not help, nor do gminsteps, srcsteps, itl1, gmin, rshunt or abstol down to 1e-15. The cascade of two integrators converges directly when Newton starts from a nodeset taken from a settled 60 ms transient of the same deck, and it also converges after dynamic gmin stepping with a nodeset on the first integrator's two state nodes alone. So there is no missing DC path or second state. Newton's first step from the default start leaves the basin of a translinear loop of wide devices running at nanoamps. The kit resistor's vmax warning in the bias reference is a symptom of that divergence, not its cause. Nodesets from a transient that was only 10 ms long did not make the whole channel converge. From a transient of 45 ms they do at tt and ss_cold, but not at ff_hot (doc/notes/ci-time.md).

## The measure
The first op_error_pct compared only the channel currents of the IQ copy (PQU) and of the loss device (MBU). At a Newton solution of the two-integrator cascade it read 0.37% with the first integrator's spare copies on a 0.9 V sink, and 5.63% with their drains on VDD, as X1U and X1L are in the signal path. A spare copy with its drain on VDD and its gate on the state tunnels 7.5 pA into the state through both overlaps (PSP terminal current ige), against 132 pA of IQ copy. A whole-channel transient at tt settled to the same 5.6% and stayed there from 30 to 40 ms, so no fallback length could have passed the old measure. The benches now take the terminal currents of every device on the state node (the IQ copy's drain, both copies' gates, the clamp switch, the product-loss source SXU's drain and SXL's gate, and the loss device's source and bulk). These close KCL to 0.04 pA at the Newton solution of the cascade.

Note that the spare copies feed this current into every state whose copy drains sit on VDD, at both halves. It is a common-mode offset of about 5% of IQ/2 at Q-max, not a state-proportional loss.

## Slow modes
A transient from zero (`tran` with uic, 10 us steps) shows what the fallback has to wait for. At tt the states settle within about 20 ms, and the old measure then sits at its 5.6% offset. At ss_cold the net current into the state is still 27% at 25 ms and falls below 2% only at about 41 ms. With the 10 ms servo the return was then still 12 mV below the pin, so the servo is now 2 ms (doc/notes/norton-return-servo.md), and it settles within 20 ms. The states still need about 42 ms at ss_cold with the faster servo, because the start pushes them about 80 mV below their rest level and they recover only at the slow rate that IQ/2C sets there. The envelope capacitor keeps drifting with its own 95 ms corner long after the states have settled (at tt from 1.198 V at 1 ms to 1.070 V at 40 ms), but at rest the threshold holds IQ at its Q-max value, so the drift does not reach the filter. A transient with steps of 2, 5 or 10 us stops with "timestep too small" at the servo node (`sensed`, or `rest` with a transconductance servo), so the fallback keeps 1 us steps.

Each sweep makes its own operating point, so the benches run the sweep first and judge the point after it, which costs one fallback transient rather than two. Where that point is not a solution, they run a second transient of 45 ms and the sweep again. At tt and ff_hot the first transient is enough. At ss_cold a scratch copy of the deck with a single 45 ms transient read op_error_pct 0.438 after 532 s on a shared machine, while steps of 2 us stopped at the servo node at tt and at ss_cold.

## Ring at rest
The first fallback runs never settled, because the channel rang at rest. A transient at tt with no input, CLAMP held until 4 ms and then released, gave every integrator its designed bias (I0 = 1.01 nA, IQ/2 = 0.127 nA a side), yet the first state of the bandpass biquad swung by a steady 3.2 mV peak to peak near 1 kHz, IOUT by about 650 nA, and the AGC then held a limit cycle. The quiescent power read 21.5 uW. The cause was the coupling of each biquad's upper output copy to the next biquad's INA pin, and the fix is a cascode on each of those outputs (doc/notes/interstage-feedback.md).

## Attempts
Commit 5edb683, tt:

1. ac_qmax as committed (2 ms fallback transient): op_error_pct 90.2, no sweep.
2. The same deck with a plain `op`: gmin and source stepping fail, and the transient operating point stops with "timestep too small" at the servo node, every node NaN.
3. Fallback transients of 1 us steps to 8, 12, 20, 30 and 40 ms read 127%, 87.1%, 22.0%, 7.07% and 5.42% on the old measure.

Commit 2d1cd3b and the scratch decks in the table above, tt: the bisection, and a plain `op` after a 10 ms transient's nodeset (fails).

Benches with a single 25 ms fallback in 1 us steps, sweep first, terminal-current measure and 2 ms servo, each from `signoff sim signoff/channel.toml BENCH --corner C --samples 0 --out /work/runs/channel/...`:

| Bench, corner | op_error_pct | Figures |
|---|---|---|
| ac_qmax, tt | 0.456 | cf_hz 950.0, q_bp 7.12, q_lp2 6.98, q_lp3 6.84, q_lp4 5.96, q_spread_pct 19.5, peak_gain_db 66.3, bandwidth_hz 61.7 |
| ac_qmax, ss_cold | 38.9 | no sweep |
| ac_qmax, ss_cold, with the second 45 ms transient (commit a349a13) | 0.438 | cf_hz 810.8, q_bp 8.83, q_lp2 7.89, q_lp3 7.86, q_lp4 7.69, q_spread_pct 14.9, peak_gain_db 73.2, bandwidth_hz 40.9 |
| ac_qmax, ff_hot | 0.0039 | cf_hz 1003.3, q_bp 3.91, q_lp2 3.86, q_lp3 3.68, q_lp4 3.51, q_spread_pct 11.5, peak_gain_db 44.4, bandwidth_hz 112.4 |
| noise_qmax, tt | 0.456 | in_rms_pa 6.57, peak_transimpedance_dbohm 165.6 |
| idle, tt | (not judged) | power_uw 1.72, idd_digital_na 0.22 |
| tone_qmin, tt (its own start, 2 ms servo) | (not judged) | thd_pct 15.7, output_dc_pct 278, envelope_drift_pct 309, iq_drift_pct 518 |

The tt run of commit a349a13 repeats the tt figures exactly, because its first transient is a solution there. With the 10 ms servo, ac_qmax read op_error_pct 0.507 and q_spread_pct 23.7 at tt, 31.3 (no sweep) at ss_cold, and 0.0067 at ff_hot with Q of 3.51 to 3.91 and q_spread_pct 11.4. At ss_cold 25 ms is too short with either servo.

The idle bench read 12.9 uW while its transient started from the default 10 us fallback. Started from the 25 ms transient it reads 1.72 uW at tt, and the settled point of the .ac deck draws 1.49 uA from VDDA there (0.945 uA at ss_cold in a 60 ms transient from zero). So the quiescent power was a start-up excursion still decaying in the 6 to 8 ms window and not a standing current. The tone bench still starts from the default fallback, and its drifts show that its AGC has not settled within 30 ms.

An .ic of VDD - 0.19 V on the sixteen state nodes does reach the fallback transient (a test deck showed that `optran` keeps .ic and holds time-dependent sources at their t = 0 value), but with it the transient stops with "timestep too small" at the servo node at tt and at ss_cold, even in 1 us steps. A CLAMP held high for the first 5 ms made a transient from zero stop at its first point.

## Supply current at rest
A scratch copy of the ac_qmax deck at tt with a 0 V source in the supply of every block, after the same 25 ms transient, gave 1.484 uA from VDDA:

| Block | Current (nA) |
|---|---|
| Bandpass biquad (XB1) | 287.5 |
| Lowpass biquads (XB2, XB3, XB4) | 281.9, 285.4, 334.3 |
| Input splitter | 42.8 |
| Output stage | 9.6 |
| PTAT reference | 84.9 |
| Mirror bank | 40.8 |
| Q control | 58.6 |
| Envelope rectifier | 29.0 |
| Envelope lowpass | 25.4 |
| Interface and the rest | 3.3 |

The servo's return carried no current at that point, and VDDD drew 0.22 nA.

## Open
With an operating point at every corner, the channel's own figures now show three misses. The centre frequency at Q-max is 949 Hz at tt and 811 Hz at ss_cold, below the specification's 822.75 Hz there, so the design sits about 10% below the 1060 Hz that the corner spread needs. The Q spread of the four biquads is 11.2% at ss_cold and 11.5% at ff_hot, and 8.2% at tt. At tt it read 19.5% at the 25 ms transient's point, where the fourth biquad had not settled (Q 5.96); at the settled Newton point that Q is 6.67 (doc/notes/ci-time.md).

The ring-down bench started from a 45 ms transient in 1 us steps, because its former fallback of 10 us steps to 600 ms stopped at the servo node; it now starts from the stored rest point at tt and ss_cold, and still from that transient at ff_hot. From the 45 ms transient it read a ring at 1011.8 Hz decaying at 131 /s at tt (q_max 24.3; 24.2 from the stored point), 984.6 Hz decaying at 626 /s at ff_hot (q_max 4.97), and at ss_cold a ring at 922.1 Hz that grows at 99.5 /s (the post reports q_max 1e9), so the channel_q_max row misses at every corner (6 to 10) and the whole channel is unstable at rest at ss_cold. The .ac of the same channel gives each biquad a Q of 6.0 to 7.1 at tt from its own states, so the slow decay at tt and the growth at ss_cold come from a mode that those figures do not show, and it has not been traced yet.

## Known weakness of the judge
When the 25 ms transient of the fallback itself fails, op_error_pct is NaN. The test for a second transient is then false, so no second transient runs, but the sweep is still refused because the test `op_error_pct < 2` is false as well. The judge's three lines stand twice in ac_qmax and twice in noise_qmax. Neither has been changed yet, because every change to these decks needs a run at each corner.
