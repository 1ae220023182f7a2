# Common mode of the states at Q-max

At Q-max the output of the whole channel carries a DC as large as its fundamental, and the gain at the tone falls far below the .ac gain, from tones of 0.3 nA up. The bench `tone_qmax` shows it. It runs the channel's blocks with the extracted bias core, CLAMP routed to the Q control alone so that the envelope stays at the Q-max state, and the filter's clamp input tied to its released level. Each run takes its point from a 25 ms transient, reads the .ac gain at 1097 Hz there, and then reads the output over the last ten periods of a 30 ms tone. It prints op_error_pct, the net current into the third biquad's first upper state at that point as in ac_qmax, which read 0.58% at tt at 3 nA. The figure is printed and not held by a row, and it was added after the corner runs below, so it has not been read at ss_cold or ff_hot.

`signoff sim signoff/channel.toml tone_qmax --corner tt,ss_cold,ff_hot --at tone_amp=300p,3n,30n` with the deck and schematic netlists of commit 2342868 read at tt:

| Tone (peak) | Fundamental | Output DC | DC / fundamental | Gain | .ac gain | Supply |
|---|---|---|---|---|---|---|
| 0.3 nA | 15.7 nA | 22.7 nA | 145% | 34.4 dB | 35.1 dB | 1.98 uA |
| 3 nA | 50.3 nA | 32.1 nA | 64% | 24.5 dB | 35.1 dB | 5.17 uA |
| 30 nA | 87.6 nA | 132.7 nA | 151% | 9.3 dB | 35.1 dB | 14.1 uA |

The output DC still moves by 30% and 56% of the fundamental between the last two sets of ten periods at 0.3 nA and 30 nA, so those two figures are not settled. The limit is that of tone_output_dc, 5%.

At ff_hot the same run read 119%, 89% and 237% of the fundamental at the three tones, settled to about 1%, with the gain 0.1, 5.8 and 21.9 dB below the .ac gain of 37.0 dB. At ss_cold the .ac gain at 1097 Hz is only 8.0 dB, because the peak sits near 810 Hz there, and the channel rings at rest (doc/notes/channel-operating-point.md), so the output DC moves by more than the fundamental over the run at 0.3 and 3 nA (907% and 246%). At 30 nA it read 9.9%.

## Cause

Each integrator half follows C n VT dx/dt = I0 d − (IQ/2) x. Once the input difference of an integrator is larger than IB, its re-split halves d are rectified copies of that difference, so the common mode of the state follows the rectified signal with a DC gain of 2 I0/IQ, which is 16 at Q-max. At the centre frequency the difference at the first integrator of a biquad is about Q times the biquad's input, so the common mode of every state settles near (2Q/π) times its differential amplitude, about five times at Q-max and 0.6 times at Q-min. The differential part is exact only while the two halves see identical paths. They do not. The upper copies of each state feed INA pins and the lower copies INB pins, whose voltages differ and follow their own currents, and the upper re-split half reaches its divider through an nMOS mirror. At rest the halves of the last state already differ by 20% (28.4 nA and 35.1 nA in the signal path alone, below). A conversion of that size applied to a common mode five times the signal gives the output DC above. As the common mode grows into the microamps, the copies and mirrors leave their weak-inversion range, which is the likely reason why the differential gain falls with it. That was not run apart.

The same figures came from the signal path alone, with every bias line sunk at the channel's currents and the IQ lines at Q-max (scratch decks, tt, schematic netlists). At a 3 nA tone the last state's common mode was 295 nA against a differential amplitude of 49 nA, with a differential DC of 61 nA.

## Attempts

Every attempt below kept the pseudo-differential class-AB OZGF with w0 = I0/nCVT and Q = I0/IQ. Each adds a common-mode servo to every integrator, a term that is equal in both halves' equations, so that it cancels from the differential equation. The servo is a pMOS pair of the state geometry (60/0.5, bulk on its source) with its gates on GU and GL and a tail of κ I0 from an I0 slave. Each pair current is folded through an nMOS and a pMOS mirror into the opposite state gate, so the upper state receives κ I0 x_l/(x_u + x_l) and the lower state κ I0 x_u/(x_u + x_l). The loss added to each half is then κ I0 x_u x_l/(x_u + x_l), the same in both halves, and it vanishes on the smaller half, so it cannot drive a half towards zero. Figures are from scratch decks at tt on the schematic netlists: the signal path alone as above, and one lowpass biquad behind the input splitter in the filt_biquad setup. None of these circuits is committed.

| Attempt | Fold | Rest of a state | Last state at a 3 nA tone: amplitude, DC, common mode | Biquad Q-max (.ac) |
|---|---|---|---|---|
| None | | 30 to 40 nA | 49 nA, −61 nA, 295 nA | 7.01, f0 950 Hz |
| 1, κ = 0.5 | nMOS 0.5/160, pMOS 2/32 | 6 nA | 76 nA, −12 nA, 95 nA | 5.28, f0 940 Hz |
| 1, κ = 1 | as above | 4 nA | 51 nA, −4.6 nA, 42 nA | |
| 2, κ = 0.5 and 1 | nMOS 0.5/20, pMOS 0.5/16 | | | 5.56 and 4.57, f0 1009 and 1022 Hz |
| 3, κ = 0.5 | as 2, pair 60/2 | | | 6.28, f0 986 Hz |
| 4, κ = 0.5 | as 1, each pair drain held by a cascode that an nMOS amplifier regulates | | | 5.41, f0 935 Hz |
| Reference, κ = 0.5 and 1 | pair drains held at 0.3 V, ideal copies | | | 8.40 and 8.14, Q-min 1.19 at κ = 1 |

The servo cuts the common mode as intended, by seven times at κ = 1, and with ideal copies it leaves Q-min alone and raises Q-max a little, because the states rest at lower currents. The real folds lower Q-max by 25% to 45% against the ideal copies. With the nMOS side ideal and the pMOS side real, Q-max read 7.67, and with the pMOS side ideal and the nMOS side real, 6.04, so most of the error comes from the nMOS side. Holding the pair's drains (attempt 4) hardly helped, so the nMOS mirror itself bends the share, through its lag at a fraction of a nanoamp with the long devices and through the unequal drain voltages of its diode and copy with the short ones. Any term of the servo that is not exactly proportional to the pair's share, or that lags it, enters the damping with the servo's strength, which is four to eight times IQ/2 at Q-max. A pair longer than the state devices has a different slope factor and raised Q-max to 10.4 with ideal copies.

Two further faults showed once the states rested at a few nanoamps. The output mirror of out_stage (4/2 nMOS) copies 6.5 nA with a gain of 1.41, because at that current its diode and its copy sit at very different drain voltages, so IOUT rests at −3.3 nA even when the last state is nearly balanced. The differential DC that remains with the servo, 9% to 17% of the amplitude, is of the size that the unequal paths of the halves give with the smaller common mode.

## Attempt 5: a product loss

The pair servo needs a fold because its tail sits below VDD, and a state gate rests only about 0.11 V below VDD at 10 nA at tt, so a pair drain cannot feed the gate directly. Tried without a fold, with the pair drains on the opposite gates, one biquad's Q-max read 3.3 (the filt_biquad setup in a scratch deck at tt), likely because the pair devices then run with almost no drain-source voltage; that was estimated, not printed. A plain source from VDD does fit, the same headroom as PQU. Attempt 5 therefore adds to each integrator two single fingers of the state device (2/0.5, one thirtieth of it), SXU with its gate on GL and its drain on GU, and SXL the other way round. Each half then loses x_u x_l/30, the same term in both halves, so it cancels exactly from the difference, needs no fold and no bias, and grows with the square of the common mode. The circuit is not committed. Figures are at the named corners on schematic netlists. The attempt's column comes from `signoff sim` with these cells (the loss copy still 2.1/32). The other figures of this section come from ngspice runs of the same decks that I edited by hand, as said beside each. The committed column for filt_biquad comes from the same deck with SXU and SXL removed at tt and ss_cold, and from the pending list at ff_hot, and for tone_qmax from the table above.

| Run | Committed cells | Attempt 5 |
|---|---|---|
| filt_biquad Q-max, tt / ss_cold / ff_hot | 7.14 / 8.38 / 3.53 | 8.97 / 10.46 / 2.88 |
| filt_biquad Q-min, tt / ss_cold | 1.20 / 1.24 | 1.20 / 1.24 |
| tone_qmax 0.3 nA: fundamental, output DC | 15.7 nA, 145% | 248 nA, 10.1% |
| tone_qmax 3 nA: fundamental, output DC | 50.3 nA, 64% | 1507 nA, 9.0% |
| tone_qmax 30 nA | 87.6 nA, 151% | stopped at 7.2 ms with 'timestep too small' |

The output DC falls seven to fifteen times and the gain no longer collapses. The fundamental rises so much because the states rest lower, which moves each biquad's peak up towards 1097 Hz: filt_biquad's f0 at tt read 1010 Hz against 950 Hz before. In a scratch deck of the signal path with ideal line currents and a 1.2/0.5 loss device, the last state rested at 10 to 12 nA against 28 to 35 nA before. The higher Q-max likely comes from the larger lag of the nodes that the states feed; that was not run apart. It takes the ss_cold Q-max past the filter_q_max limit of 10, a row that is met now. A loss copy of 2.25/32 instead of 2.1/32 brought it back to 9.66 (8.40 at tt, Q-min 1.15 and 1.18), in the filt_biquad deck edited by hand. Three more faults stop the attempt from landing:

- The 25 ms transient for the whole channel's operating point stops with 'timestep too small' at tt in ac_qmax and ring_qmax, both rows that are met now. The same deck with only SXU and SXL removed passes that transient. With Newton steps before the transient (`optran 1 1 1`, deck edited by hand), ac_qmax found a point with a charge error of 0.003%.
- tone_qmax's own operating point judge read 13% after its 25 ms, so its .ac gain of 41.1 dB comes from an unsettled point and the gain figures above are not compared with it.
- filt_biquad's judge, the ratio of MBU to the loss sources, read 3.3% at ff_hot, where SXU carries ten times PQU's current. The full charge balance of the same point, with the copies' gate currents, closed to 0.01%, so that judge has to count every device on the gate once SXU is there.

With the output mirror of out_stage changed to four 4/2 devices in a cascoded stack, so that its diode and copy see the same V_DS, the output DC read 5.0% at 0.3 nA and 15.1% at 3 nA (tone_qmax, tt, with attempt 5). At 3 nA the output peaks near 1.5 uA, where the stack's extra gate-source drop likely leaves the copy short of compliance in the fixture's load; that was not run apart. Alone, in a scratch deck at tt with the copy's drain at 0.6 V, that copy carries 6.72 nA for 6.5 nA and 1.29 nA for 1 nA, against 10.7 nA for 6.5 nA for the 4/2 pair now in out_stage, whose diode sits at 72 mV.

## Attempt 5 again, with the loss copy and the judges

The same cells were run again with the loss copies PQU and PQL at 2.25/32, every charge judge counting SXU's drain and SXL's gate, and filt_biquad's judge and the model's biquad judge changed to the full charge balance of the first upper state. The output stage was left as it is. None of it is committed. Every figure below comes from `signoff sim signoff/channel.toml BENCH --samples 0` on the schematic netlists with the extracted bias core, except where a scratch deck is named.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| filt_biquad | Q-max (.ac) | 8.40 | 9.66 | 2.82 |
| filt_biquad | Q-min (.ac) | 1.146 | 1.183 | 0.912 |
| filt_biquad | f0 at Q-max | 1011 Hz | 1022 Hz | 1015 Hz |
| filt_biquad | op_error_pct | 0.003 | 0.001 | 0.004 |
| filt_biquad | settle_err_pct | 4.3 | 1.8 | 0.03 |
| filt_stack_loop | worst phase margin | 94.0 deg | 92.7 deg | 66.5 deg |
| headroom | worst V_DS - 4 VT, deck without SXU and SXL in its list | -103 mV, PQU of the small half | -93 mV, PQL | -117 mV, PQL |
| ac_qmax | cf_hz, q_spread_pct | 1011 Hz, 7.4% | stopped at the 30-minute time-out in its second transient | 1223 Hz, 2.4% |
| ring_qmax | Q-max from the ring | 7.44 | 7.47 | not run |

Sixteen mismatch samples of filt_biquad at tt (`--samples 16 --seed 1`) read Q-max 7.47 to 9.41 and a ring Q of 7.46 to 9.13. In one biquad at Q-max at tt the first state's halves rest at 9.38 nA and 9.29 nA (scratch deck of filt_biquad with the point printed), against about 40 nA without the product loss. At tt, ac_qmax needed its second transient of 45 ms for a point, which then read 0.098% off the charge balance. At ss_cold ring_qmax read a decaying ring, where with the committed cells the channel rings at rest with a growing amplitude (pending list).

At tt the whole channel gave:

| Bench | Figure | Attempt 5 | Committed cells |
|---|---|---|---|
| tone_qmax, 0.3 nA | fundamental, output DC, DC drift | 222 nA, 10.8%, 0.09% | 15.7 nA, 145%, 30% (this note's first table) |
| tone_qmax, 3 nA | fundamental, output DC, DC drift | 1398 nA, 7.6%, 0.43% | 50.3 nA, 64%, 4.1% |
| tone_qmax, 30 nA | | 'timestep too small' at 6.05 ms, at the input servo node | 87.6 nA, 151% |
| tone_qmax | op_error_pct after 25 ms | 8.7% | 0.58% |
| channel | gain at 10 nA, release, envelope drift | 25.4 dB, 1281.6 periods, 3.1% | 26.5 dB (8.6 pF), 5.3% |
| compression | 10 nA tone | 31.5 dB, envelope drift 0.003% | 18.5 dB, 11.5% |
| compression | 1 uA tone | 'timestep too small' at 38 us, at the input servo node | ratio 2.31 |
| noise_qmax | input noise, op_error_pct | 3.06 pA, 0.098% | met |
| idle | power | 1.15 uW | met |
| model | whole channel at Q-min | transient point stops with 'timestep too small' at the input node | met |

In the last column, the tone_qmax figures come from this note's first table and its op_error_pct from the run named there, the channel figures from the pending list (the gain from the CI run on 5feff67 with 8.6 pF state capacitors), the compression gain and ratio and 'met' from the CI run on 0169a53, and the compression envelope drift from the pending list. The compression figure for the 10 nA tone comes from `python3 -m ozgf.post gain` on the run's low.raw, because the bench stopped before its post. The 1 uA tone of the compression deck ran 5 ms without a stop with a maximum step of 1 us instead of 5 us (scratch deck), so that stop depends on the step; the model's stop is in a transient with 1 us steps already. The gain at the 0.3 nA tone, 57.4 dB, is not compared with an .ac gain here, because the point that gain would come from is not settled. The peak of the channel has moved from 950 Hz to 1011 Hz at tt (ac_qmax).

Why it did not land: the ss_cold point of ac_qmax does not finish within the bench's time-out, which is a row met now (channel_operating_point), and the compression and model benches stop, which would leave the met rows compression, compression_gain_10na, model_centre_frequency and model_idle_q without a value. The tone_qmax point is 8.7% off after 25 ms, so its .ac gain is not a reference, and the output DC is still above the 5% of tone_qmax_output_dc. Cause of the stops and of the slow point: not found in this session.

## Attempt 5 from stored rest points

The same cells (SXU and SXL of 2/0.5, PQU and PQL of 2.25/32) and judges were rebuilt from the text of this note on commit 45190ea. `make points` then stored rest points for the channel at tt and ss_cold and for tone_qmax at all three corners, in about five minutes; the channel at ff_hot gave none, because Newton iteration from the settling transient fails there, as with the committed cells. The figures below are at tt, on schematic netlists with the extracted bias core. The benches named ran through `signoff sim` from those points. None of these changes is committed.

| Bench | Figure | Attempt 5 | Committed cells |
|---|---|---|---|
| tone_qmax, 0.3 nA | fundamental, output DC, DC drift | 222.2 nA, 10.8%, 0.09% | 15.7 nA, 145%, 30% |
| tone_qmax, 3 nA | fundamental, output DC, DC drift | 1398 nA, 7.6%, 0.41% | 50.3 nA, 64%, 4.1% |
| tone_qmax | .ac gain, op_error_pct | 54.9 dB, 0.0021% | 35.1 dB, 0.58% |
| tone_qmax, 30 nA | | 'timestep too small' at 4.30 ms | 87.6 nA, 151% |
| tone_qmin, 1 uA | THD, output DC, envelope drift | 2.29%, 12.2%, 4.1% | 15.7%, 278%, 309% |
| tone_qmin, load 0.27 V lower and 0.33 V higher | THD | 3.20% and 2.93% | 17.0% and 9.78% |
| wake_burst | quiet burst ratio | 19.7 | 21.9 |
| wake_burst | loud burst ratio | 'timestep too small' at 41.2 ms | 7.62 |

The committed column comes from this note's first table for tone_qmax and from the local CI run of eb95594 (the commit that adds this section) for tone_qmin and wake_burst. In that run tone_qmin starts from ngspice's transient operating point; with attempt 5 its operating point converged, so the two columns of tone_qmin do not start alike. At 0.3 nA the tone's gain, 57.4 dB, is 2.5 dB above the .ac gain at the same point, which was not run apart. The model's whole-channel deck, which stopped in the earlier runs, ran at tt in a scratch copy with the return at 0.8639 V: its points were 0.074% (Q-min) and 0.014% (Q-max) off the charge balance.

### The stops

- compression, 1 uA tone: the deck started the tone apart, with the envelope capacitor preset for 1 uA (0.2534 V below the supply). From there Newton iteration, gmin stepping and source stepping all failed, also with the stored point as nodesets and with abstol 1e-15. ngspice's transient operating point then left the Norton return at 0.012 V with the pin at 1.129 V, and the tone stopped at 38 us. With attempt 5's cells and the preset for 10 nA (0.2181 V), dynamic gmin stepping from the stored point converged. The bench now runs both tones in one transient, the high one starting from the state that the low one leaves. The low tone's preset for 10 nA fails the same way with the committed cells: the local CI run of eb95594 started from ngspice's transient operating point, with the return at 0.011 V and the pin at 1.129 V. The bench therefore starts from the channel's stored rest point, without a preset, through benches/settled.py. With the committed cells at tt (`signoff sim`), Newton iteration converged there (return and pin at 0.8633 V), and the run gives a ratio of 2.56 and 18.4 dB at 10 nA, with the envelope still moving by 1.9% and 3.9% over the ten periods read.
- The 1 uA tone from the stored rest point at Q-max, without a preset (scratch deck), stopped at 2.03 ms. In the last steps the fastest nodes were those of one integrator's lower re-split half (biquad 2, second integrator): the gate of its NRK and NRD diodes fell from 0.31 V to 0.08 V within about 3 us and then to about 1 mV, because with microamps of input difference the geometric-mean re-split leaves femtoamps in that half. With steps of at most 0.1 us the run went through that fall to 2.1 ms, and with abstol 1e-15 instead of ngspice's 1 pA it ran 4 ms without a stop. The committed cells ran the same deck past 24 ms.
- tone_qmax at 30 nA stopped the same way, with the lower halves of biquad 4's second and biquad 2's first integrators falling in the last steps: at 4.30 ms with ngspice's abstol and at 9.96 ms with 1e-15 in the deck. With the Norton return held at a fixed 0.8246 V instead of the servo it stopped at 8.13 ms, with ngspice naming IIN, so the servo is not the cause. Which device's Newton iteration fails during the fall was not run apart.
- wake_burst with abstol 1e-15 in its deck ran both tones: loud burst ratio 9.70 (release peak 6.47 uA, settled 667 nA) against a limit of 2, and quiet 19.7. With the committed cells the loud ratio is 7.62 at tt in the same CI run, so the loud burst was over its limit before; with the collapse of the gain gone, the channel meets the loud tone at its full Q-max gain until the Q control acts.
- The compression deck as one run with the step (scratch deck with abstol 1e-15) gave a ratio of 5.52, 31.5 dB at 10 nA and 868 nA out at 1 uA, with the envelope steady within 10 ms of the step.

## Next

The product loss remains the form to finish. Three things stand in its way. The fall of a cut-off half stops the whole-channel transients: abstol 1e-15, which the filter's own benches use already, removed two of the three stops, and the third (30 nA at Q-max) needs the failing device found. The loud burst after release, over its limit with the committed cells too, needs a Q control that acts before the full Q-max gain reaches the output. The output DC that remains at Q-max, 7.6% to 10.8% against 5%, needs an output mirror whose diode and copy see the same drain voltage with the compliance of the present one. Until the rows hold, tone_qmax_output_dc and tone_qmax_settled stay in `signoff/pending`.
