# Common mode of the states at Q-max

## The fault

At Q-max the output of the whole channel carried a DC as large as its fundamental, and the gain at the tone fell far below the .ac gain, from tones of 0.3 nA up. The bench `tone_qmax` shows it. It runs the channel's blocks with the extracted bias core, CLAMP routed to the Q control alone so that the envelope stays at the Q-max state, and the filter's clamp input tied to its released level. Each run starts from the stored rest point of its circuit, reads the .ac gain at 1097 Hz there, and then reads the output over the last ten periods of a 30 ms tone. Its limit on the output DC is that of tone_output_dc, 5% of the fundamental.

`signoff sim signoff/channel.toml tone_qmax --corner tt --at tone_amp=300p,3n,30n` with the deck and schematic netlists of commit 2342868 read:

| Tone (peak) | Fundamental | Output DC | DC / fundamental | Gain | .ac gain | Supply |
|---|---|---|---|---|---|---|
| 0.3 nA | 15.7 nA | 22.7 nA | 145% | 34.4 dB | 35.1 dB | 1.98 uA |
| 3 nA | 50.3 nA | 32.1 nA | 64% | 24.5 dB | 35.1 dB | 5.17 uA |
| 30 nA | 87.6 nA | 132.7 nA | 151% | 9.3 dB | 35.1 dB | 14.1 uA |

At ff_hot the same run read 119%, 89% and 237% of the fundamental at the three tones.

## Cause

Each integrator half followed C n VT dx/dt = I0 d − (IQ/2) x. Once the input difference of an integrator is larger than IB, its re-split halves d are rectified copies of that difference, so the common mode of the state follows the rectified signal with a DC gain of 2 I0/IQ, which is 16 at Q-max. At the centre frequency the difference at the first integrator of a biquad is about Q times the biquad's input, so the common mode of every state settles near (2Q/π) times its differential amplitude, about five times at Q-max and 0.6 times at Q-min. The differential part is exact only while the two halves see identical paths, and they do not: the upper copies of each state feed INA pins and the lower copies INB pins, whose voltages differ and follow their own currents. A conversion of a few percent applied to a common mode five times the signal gives the output DC above. In the signal path alone (every bias line sunk at the channel's currents, IQ at Q-max, scratch decks at tt) the last state's common mode was 295 nA at a 3 nA tone against a differential amplitude of 49 nA, with a differential DC of 61 nA. As the common mode grows into the microamps, the copies and mirrors leave their weak-inversion range, which is the likely reason why the differential gain fell with it; that was not run apart.

## Repair

Three changes, each kept because a run showed its effect:

1. **Product loss.** Each integrator has two single fingers of the state device (2/0.5, one thirtieth of it): SXU with its gate on GL and its drain on GU, and SXL the other way round. Each half then loses x_u x_l/30, the same term in both halves, so it cancels exactly from the difference, needs no fold and no bias, and grows with the square of the common mode. At rest a state now sits near 9 nA instead of about 40 nA. The loss copies PQU and PQL went from 2.1/32 to 2.25/32, which holds the ss_cold Q-max of filt_biquad below 10.
2. **Output mirror.** The lower half leaves IOUT through a thick-oxide nMOS mirror (sg13_hv_nmos 4/4). The thin-oxide 4/2 pair before it had its diode at 14 mV to 143 mV at 6.5 nA and copied 1.18 to 4.9 times that current for a copy drain at 0.3 V to 0.9 V; the thick-oxide pair copies within 2.5% from 1 nA to 1.5 uA over the corners (scratch deck of the pair alone).
3. **Equal drains for the last state's copies.** The upper copy of the last state reached the mirror through a cascode, which held its drain 0.13 V below VDD, and the lower one reached IOUT directly. A 60/0.5 copy with 0.13 V and 0.63 V across it differs by about 5% at 1.5 uA (scratch deck at tt), enough to turn the common mode into output DC. Both now go without a cascode, so both drains sit 0.3 V to 0.8 V above VSS.

The charge judges of ac_qmax, noise_qmax, tone_qmax, filt_biquad, filt_qmax and the model count SXU's drain and SXL's gate into the state node. The whole-channel transient benches resolve femtoamps (abstol 1e-15), because a cut-off half falls far below ngspice's default 1 pA, and tone_qmax takes steps of at most 2 us (doc/notes/tone-bench-time-step.md).

## Figures now

From a local `signoff run signoff/channel.toml` on the circuit of this commit (schematic netlists, extracted bias core), stopped before its last runs had finished, except where a run is named.

tone_qmax:

| Tone (peak) | Corner | Fundamental | Output DC | DC / fundamental | DC drift | Gain against .ac gain |
|---|---|---|---|---|---|---|
| 0.3 nA | tt | 199.2 nA | 5.5 nA | 2.76% | 0.19% | 3.1 dB above 53.4 dB |
| 3 nA | tt | 1512 nA | 69.0 nA | 4.57% | 0.22% | 0.7 dB above 53.4 dB |
| 30 nA | tt | 3560 nA | 993 nA | 27.9% | 0.09% | 11.9 dB below 53.4 dB |
| 0.3 nA | ss_cold | 2.37 nA | 0.74 nA | 31.3% | 28.7% | 3.2 dB above 14.7 dB |
| 3 nA | ss_cold | 18.8 nA | 1.03 nA | 5.51% | 14.7% | 1.2 dB above 14.7 dB |
| 30 nA | ss_cold | 167.8 nA | 7.30 nA | 4.35% | 9.07% | 0.2 dB above 14.7 dB |

The DC drift is the change of the output DC between the last two sets of ten periods, against the fundamental (tone_qmax_settled, limit 1%). At 0.3 nA the tone's gain sits 3 dB above the .ac gain at the same point; this was not run apart.

One biquad (filt_biquad) and the whole channel at Q-max (ac_qmax):

| Figure | tt | ss_cold | ff_hot | Before |
|---|---|---|---|---|
| filt_biquad Q-max | 8.40 | 9.66 | 2.82 | 7.14, 8.38, 3.61 |
| filt_biquad Q-min | 1.146 | 1.183 | 0.912 | |
| filt_biquad f0 at Q-max | 1011 Hz | 1022 Hz | 1015 Hz | 950 Hz at tt |
| ac_qmax centre frequency | 1011 Hz | 849 Hz | 1223 Hz | 950 and 811 Hz at tt and ss_cold |
| ac_qmax spread of the four biquads' Q-max | 6.3% | 14.5% | 7.5% | 8.3%, 11.2%, 11.5% |

The filt_biquad figures come from `signoff sim` runs of the same cells, because that bench has no output stage. The states rest lower (a state of one biquad at 9.3 nA against about 40 nA before), which moves each biquad's peak up towards 1097 Hz and raises Q-max a little; the loss copies of 2.25/32 hold the ss_cold Q-max below the limit of 10. The "Before" column comes from the pending list of the commit before, and the filt_biquad Q-max at tt and ss_cold from the same deck with SXU and SXL removed.

At Q-min the output DC of the 1 uA tone (tone_qmin, tone_output_dc) reads 18.9% at tt, 25.6% at ss_cold and 54.3% at ff_hot, against 278%, 203466% and 94.8% in the local CI run of eb95594. At Q-min the common mode of each state still follows the rectified signal with a DC gain of 2 I0/IQ = 2, and the paths of the two halves still differ (INA and INB pins sit at different voltages), so the conversion that remains there is the same fault at an eighth of the common-mode gain; it is not repaired.

## What remains

- At 30 nA the output compresses: the last state would need about 13 uA for the .ac gain, and the fundamental at the output reaches 3.56 uA, 11.9 dB below the .ac gain, with an output DC of 27.9% at tt. A 30 nA tone is about seven times the level at which the Q-max output reaches the range that the filter's headroom bench drives its states to (2 uA), and the Q control, released, lowers Q long before it. Which devices leave their range first was not run apart.
- At ss_cold the channel's peak sits at 849 Hz, so the tones at 1097 Hz meet a .ac gain of only 14.7 dB, and the output DC still moves by 9% to 29% of the fundamental between the last two sets of ten periods (tone_qmax_settled). The ring at rest there now decays (ring_qmax reads Q 7.48 at ss_cold, 6.96 at tt), where before this change it grew; why was not run apart.
- At ff_hot no tone_qmax run has a value: no rest point is stored for that circuit there (the settling transient of `make points` had not finished after 35 minutes), and the fallback transient for its operating point stops with 'timestep too small' at once, with and without abstol 1e-15.
- The IQ copy of a half that the product loss drives towards cut-off has less than 4 VT across it (filter_headroom). That half's IQ/2 term is then small against its other terms.

## Attempts

### Common-mode servos (attempts 1 to 4)

Each added to every integrator a pMOS pair of the state geometry (60/0.5, bulk on its source) with its gates on GU and GL and a tail of κ I0 from an I0 slave. Each pair current was folded through an nMOS and a pMOS mirror into the opposite state gate, so that each half lost κ I0 x_u x_l/(x_u + x_l). Figures are from scratch decks at tt on the schematic netlists: the signal path alone, and one lowpass biquad behind the input splitter in the filt_biquad setup.

| Attempt | Fold | Rest of a state | Last state at a 3 nA tone: amplitude, DC, common mode | Biquad Q-max (.ac) |
|---|---|---|---|---|
| None | | 30 to 40 nA | 49 nA, −61 nA, 295 nA | 7.01, f0 950 Hz |
| 1, κ = 0.5 | nMOS 0.5/160, pMOS 2/32 | 6 nA | 76 nA, −12 nA, 95 nA | 5.28, f0 940 Hz |
| 1, κ = 1 | as above | 4 nA | 51 nA, −4.6 nA, 42 nA | |
| 2, κ = 0.5 and 1 | nMOS 0.5/20, pMOS 0.5/16 | | | 5.56 and 4.57, f0 1009 and 1022 Hz |
| 3, κ = 0.5 | as 2, pair 60/2 | | | 6.28, f0 986 Hz |
| 4, κ = 0.5 | as 1, each pair drain held by a cascode that an nMOS amplifier regulates | | | 5.41, f0 935 Hz |
| Reference, κ = 0.5 and 1 | pair drains held at 0.3 V, ideal copies | | | 8.40 and 8.14, Q-min 1.19 at κ = 1 |

The servo cut the common mode as intended, but the real folds lowered Q-max by 25% to 45% against ideal copies, mostly through the nMOS side (Q-max 7.67 with the nMOS side ideal, 6.04 with the pMOS side ideal). Any term of the servo that is not exactly proportional to the pair's share, or that lags it, enters the damping with the servo's strength, four to eight times IQ/2 at Q-max. With the pair drains on the opposite gates and no fold, one biquad's Q-max read 3.3.

### Attempt 5: the product loss

A single finger of the state device from VDD needs no fold, and gives each half the same loss x_u x_l/30. Its first runs (scratch decks and `signoff sim`, tt) cut the output DC to 10.1% and 9.0% at 0.3 and 3 nA and raised one biquad's Q-max from 7.14 to 8.97 at tt and to 10.46 at ss_cold, past the filter_q_max limit of 10; the loss copies of 2.25/32 brought it to 9.66. Then:

- The 25 ms transient that gave the whole channel its operating point stopped with 'timestep too small' at tt. The stored rest points (`make points`) replaced it.
- The 1 uA compression tone, the 30 nA tone and the loud wake burst stopped where one integrator's re-split half falls to femtoamps (the gate of its NRK and NRD diodes fell from 0.31 V to about 1 mV within microseconds). abstol 1e-15, which the filter's own benches used already, carried the compression tone through, and steps of at most 2 us the 30 nA tone. The loud wake burst still stops at ss_cold, 43.1 ms into the run, with ngspice naming the Norton servo's sense node (wake_burst_loud is pending).
- The judges of the operating point read a few percent off at a solution, because they compared two of the currents into the state node; they now sum every terminal current into it.
- The output DC stayed at 7.6% to 10.8% of the fundamental at 0.3 and 3 nA at tt, from the output stage below.

### The output stage

tone_qmax at tt with the product loss, from stored rest points:

| Output stage | 0.3 nA | 3 nA | Biquad Q spread (ac_qmax) |
|---|---|---|---|
| Thin-oxide 4/2 mirror, upper copy cascoded (the output stage before) | 10.8% | 7.6% | 7.4% |
| Four thin-oxide 4/2 devices in a cascoded stack | 5.0% | 15.1% | |
| Thick-oxide 4/4 mirror, upper copy cascoded | 5.4% | 14.5% | 8.7% |
| Thick-oxide 4/4 mirror, both copies cascoded | 2.8% | 3.5% | 10.7% |
| Thick-oxide 4/4 mirror, neither copy cascoded (built) | 2.8% | 4.6% | 6.3% |

The thin-oxide mirror's own error likely offset part of the copies' imbalance, which would be why the correct mirror alone read worse at 3 nA; that was not run apart. With both copies cascoded the last biquad's Q-max at tt fell from 7.95 (no cascode) to 7.66, which put the spread of the four biquads' Q-max past its 10% limit at tt; with the cascodes' gates on another line (IB_3 or I0_4) that Q-max moved by less than 0.2%, so the coupling into the IB line is not the cause; the likely cause is the copies' drains sitting 0.13 V below VDD, which was not run apart.
