# CI time

## Failure
The CI run of commit 117636c did not finish within CI's 7200 s. That commit changed only documents after 0169a53, whose CI run had passed in 5621 s, so the run time was already within a third of the limit. A clean clone of 117636c run here with `.ci/run` (HOME empty, other simulations sharing the machine for part of the time) spent 9417 s in the channel configuration's spec check alone.

The run folders of that clone give each bench's time, summed over its runs (seconds from the first to the last file of each run):

| Bench | Runs | Sum of runs (s) |
|---|---|---|
| ac_qmax | 19 | 13001 |
| tone_qmax | 9 | 11542 |
| filt_biquad | 19 | 9387 |
| tone_qmin | 13 | 7949 |
| wake_burst | 6 | 5493 |
| model | 3 | 4737 |
| agc_step | 6 | 4450 |
| ring_qmax | 3 | 3192 |
| channel | 3 | 3138 |
| all benches | | 69388 |

## Causes
- Thirty runs (ac_qmax with its sixteen mismatch samples, tone_qmax, noise_qmax and idle) took their operating point from ngspice's transient for the operating point (`optran`) of 25 ms in 1 us steps, about 25000 steps of the whole channel. That transient stops at the input servo with any step above 1 us (2, 1.5, 5 and 10 us were tried at tt, with and without a supply ramp, with gear and trap), so it cannot be made shorter by its step. One ac_qmax run took 459 s at tt alone on the machine and about 770 s in the CI run. At ss_cold the point after 25 ms is not a solution, and the second transient of 45 ms took that run to 1069 s alone and past its 30-minute time-out in the clone's CI run.
- The model bench ran its six decks one after another (25 minutes at tt in the clone's run), and it runs once more for the planted capacitor fault after every row has run, so its whole time adds to the end of CI. At ff_hot it passed its 40-minute time-out.
- Sign-off started the runs in the order of the rows, the locked rows first. The project's rows of its longest runs (wake_burst, tone_qmax, ring_qmax and filt_biquad's mismatch samples) stood at the end of `signoff/channel.toml`, so they started last and made the tail of the run.

## Fix
- `benches/settled.py` runs ac_qmax, noise_qmax and idle from a settled point in passes: a plain transient of 45 ms in steps of up to 5 us from ngspice's default start, its last point as nodesets, Newton iteration alone from there, and the deck's own control section with the same nodesets. A plain transient, unlike `optran`, takes 5 us steps here. Where Newton iteration fails (at ff_hot in every run so far) or the transient stops, the deck runs as before, from the 25 ms `optran` with its second transient at ss_cold.
- The model bench runs its decks side by side where they do not need each other's results: the Q control's deck beside the biquad deck, then the output stage, noise and whole-channel decks together.
- The rows of the longest runs stand first in `signoff/channel.toml`.

## Runs
Each figure below is from `signoff sim signoff/channel.toml BENCH --corner C --samples 0` on schematic netlists with the extracted bias core, on a machine shared with up to eight other runs; "before" is the committed deck of 117636c, the others are `benches/settled.py` with the settle named.

| Bench, corner | Point | op_error_pct | Figures | Time |
|---|---|---|---|---|
| ac_qmax, tt, before | 25 ms `optran` | 0.456 | cf_hz 950.05, q_lp4 5.96, q_spread_pct 19.47 | 459 s, alone |
| ac_qmax, tt, 45 ms settle | Newton from the settle | 0.0217 | cf_hz 948.99, q_lp4 6.67, q_spread_pct 8.24 | 285 s |
| ac_qmax, ss_cold, before | 25 and 45 ms `optran` | 0.438 | cf_hz 810.76, q_spread_pct 14.89 | 1069 s, alone |
| ac_qmax, ss_cold, 25 ms settle | Newton failed | | | |
| ac_qmax, ss_cold, 45 ms settle | Newton from the settle | 0.0026 | cf_hz 811.44, q_spread_pct 11.24 | 353 s |
| ac_qmax, ff_hot, before | 25 ms `optran` | 0.0039 | cf_hz 1003.3, Q 3.91 to 3.51, q_spread_pct 11.45 | 447 s, alone |
| ac_qmax, ff_hot, 45 ms settle | Newton failed, then 25 ms `optran` | 0.0039 | the same as before | 1216 s |
| ac_qmax, 16 samples at tt, 25 ms settle | Newton from the settle | | twelve read cf_hz 883.9 to 977.2 and q_spread_pct 8.3 to 18.7; four (2, 5, 6, 7) stopped with 'timestep too small' at the servo node about 38.5 us into the settling transient | |
| ac_qmax, samples 1 to 10 at tt, 45 ms settle (run stopped there) | Newton from the settle, or 25 ms `optran` for 2, 5, 6, 7 | | cf_hz 900.4 to 973.7 for 1, 3, 4, 8, 9, 10; sample 2 stopped in the 25 ms `optran` too; 5, 6, 7 unfinished | |
| noise_qmax, tt, before | 25 ms `optran` | 0.456 | in_rms_pa 6.57 | |
| noise_qmax, tt, 45 ms settle | Newton from the settle | 0.0217 | in_rms_pa 6.38 | 285 s |
| idle, tt, before | 25 ms `optran` | | power_uw 1.725 | |
| idle, tt, 45 ms settle | Newton from the settle | | power_uw 1.742 | 329 s |
| model, tt, decks side by side | | | the same decks and figures as before | 1090 s |

The point by Newton iteration is a solution of every node, where the 25 ms `optran` point was a solution only as far as the judged state shows. At tt the fourth biquad's low-frequency gain there read 0.751 against 0.967 at the Newton point, so its Q of 5.96, and the spread of 19.5% that pending gave as a low Q of the fourth biquad, came from a point that had not settled.

At ff_hot an earlier version of `benches/settled.py`, which continued the 25 ms settle by 20 ms from its last point (`tran ... uic`) when Newton iteration failed, reached a Newton point (op_error_pct 0.0030) that reads cf_hz 1084.7 and Q 3.17 to 3.00, and so did a scratch copy of its point deck with gmin at 1e-15 (through dynamic gmin stepping). That is far from the 25 ms `optran` point (1003.3 Hz, Q 3.91 to 3.51), which the judge also passes. Which of the two the channel rests at is not known; the benches keep the `optran` point at ff_hot, and the judge of one state does not tell them apart. The same continuation from its last point stopped at its first step at ss_cold ('timestep too small' at the servo node), so the settle is one transient of 45 ms.

## Whole run with the fix
A clean clone of 0a2c33d run here with `.ci/run` (HOME empty, nothing else running) spent 8200 s in the channel's spec check, against 9417 s for 117636c on a machine that was partly shared, and its runs summed to 62361 s against 69388 s. The largest sums were tone_qmax 11702 s (unchanged deck), ac_qmax 10097 s, filt_biquad 8280 s, tone_qmin 7004 s, wake_burst 5321 s and agc_step 4432 s. Ten of ac_qmax's nineteen runs took 300 to 500 s; its ff_hot run and the four samples whose settling transient stops took 730 to 1312 s through the fallback; samples 5, 6 and 7 gave values there, and sample 2 stopped in the fallback too. The fifteen samples that gave a value read 883.9 to 977.2 Hz. The model bench finished at ff_hot (1905 s) where it had passed its time-out. The last runs to start were agc_step's 1 nA steps, whose rows stood later in the configuration, and they made a tail of about 15 minutes; their rows and the load-shifted tone_qmin row now stand with the long rows at the top, which no whole run has tried yet. The whole `.ci/run` took 9426 s here and exited 0 (bias_core SIGNOFF PASS, channel SIGNOFF OPEN), of which the planted faults took 1065 s after the spec check.

So that fix shortened CI by about a tenth here, not enough to hold it well inside 7200 s on a machine like this one; CI's run of 65596a6 did not finish within 7200 s either. What remained was tone_qmax's nine runs of the 25 ms `optran` and a 30 ms tone, whose ss_cold and ff_hot points were not tried with the settled start, and the filter's sixteen mismatch samples, each of which repeats its 60 ms fallback transient seven times.

## Second fix: stored rest points
A run of the timed decks with a line per second of output (copies of the run folders of the clone of 0a2c33d, eight at once) showed where the time went. At tt tone_qmax spent 515 s in the 25 ms `optran` before its .ac, 474 s in a second one before its tone transient, because every analysis makes its own operating point, and 155 s in the 30 ms tone itself. ring_qmax spent 905 s in its 45 ms `optran` and 234 s in the ring. filt_biquad runs seven 60 ms `optran`s of one biquad, 18 to 71 s each, and its sixteen mismatch samples ran all seven although their rows read only the Q-max .ac and the ring. In ac_qmax's settled runs the 45 ms settle was 372 of 385 s.

The settle does not need to run in every run. Newton iteration from the nominal tt point converges for a mismatch sample as well: sample 3 of ac_qmax, from the tt point of the clone's run, converged in 5 s and read Q within 0.02% of its own settled run. So:

- `make points` settles each circuit once per corner, from ngspice's default start over 45 ms in steps of up to 5 us, and keeps the Newton solution from the last point in `benches/points/`: the channel at rest (ac_qmax, noise_qmax, idle and ring_qmax), the Q-max tone circuit of tone_qmax, and one biquad behind the splitter at tt (filt_qmax). Each file names the digest of the netlist and included files that it came from. At ff_hot Newton iteration fails from the settle, so there is no point there. It took 8 min 44 s here.
- `benches/settled.py` gives a run the stored point of its corner (the nominal one for a mismatch sample) as nodesets and runs Newton iteration alone from it. Where that converges, the deck runs with the same nodesets, so each of its analyses starts there. Where it fails, or where there is no point, the deck runs from its own fallback `optran`, as before. A run from a netlist or include that differs from the stored digest says so in its log.
- The filter's mismatch rows read the new deck filt_qmax, which keeps only the rest point, the Q-max .ac and the ring of filt_biquad; filt_biquad still gives every figure at the corners.
- tone_qmax and ring_qmax run through `benches/settled.py`.

An `optran` of 10 us in place of ngspice's failing Newton, gmin and source stepping (about 45 s of each plain-transient run) was tried on copies of two run folders and dropped: startup's I0 moved from 2.055 to 2.049 nA, and tone_qmin's fundamental from 456 to 176 nA at tt, so those benches depend on their start and keep it.

Runs with the stored points (`signoff sim` on schematic netlists with the extracted bias core, on this machine with up to twelve simulations at once):

| Bench | Runs | Figures | Wall time |
|---|---|---|---|
| ac_qmax, tt and 16 samples, -j 5 | 17 | cf_hz 949.02 at tt, 883.86 to 986.03 over the samples, every sample from the stored point; op_error_pct 0.0004 to 0.0196 | 41 s |
| filt_qmax, tt and 16 samples, -j 3 | 17 | q_max 6.45 to 7.60, q_ring 6.28 to 8.69 | 79 s |
| noise_qmax, tt | 1 | in_rms_pa 6.380 | 15 s |
| idle, tt | 1 | power_uw 1.742 | 23 s |
| tone_qmax, tt and ss_cold at 0.3, 3 and 30 nA | 6 | output_dc_pct 144.7, 63.8, 151.3 at tt and 914.9, 248.1, 10.3 at ss_cold | 147 to 197 s each |
| ring_qmax, tt and ss_cold | 2 | q_max 24.2 at tt; a growing ring at ss_cold | 280 and 270 s |

Sample 2 of ac_qmax, whose settling transient and fallback stopped with 'timestep too small' in the clone's run, gives a value from the stored point, so centre_frequency_mismatch is met over its sixteen samples.

## Whole run with the stored points
A clean clone of 5dbc6cb run here with `.ci/run` (HOME empty; four simulations of an earlier check were stopped within its first minute, and nothing else ran after that) took 6063 s and exited 0: bias_core SIGNOFF PASS; channel SIGNOFF OPEN, 50 of 79 spec items passed, every failure on the pending list, faults 3 of 3 (1000 s). The channel's spec check took 4890 s against 8200 s for 0a2c33d, and its runs summed to 37820 s against 62361 s. The largest sums were now tone_qmin 6433 s (13 runs), wake_burst 5439 s, agc_step 5276 s, tone_qmax 4736 s (of which 3592 s in its three ff_hot runs, which still run two 25 ms `optran`s each), model 4042 s and channel 3073 s; ac_qmax's nineteen runs summed to 775 s (613 s of it at ff_hot), and filt_qmax's sixteen samples to 246 s. The figures of the changed benches are those of the runs above, and at ff_hot those of the fallback as before (cf_hz 1003.3, ring q_max 4.97).

CI's own run of 45190ea (documents on top of 5dbc6cb) took 6247 s. A clean clone of eb95594, which changes only the compression deck among the benches (both tones in one run), run here the same way with nothing else running, took 3498 s and exited 0: bias_core SIGNOFF PASS; channel SIGNOFF OPEN, 50 of 79 spec items passed, every failure on the pending list, faults 3 of 3 (688 s). The channel's spec check took 2716 s and its runs summed to 21218 s. Every bench ran faster by about the same share: tone_qmin 3677 s for the same thirteen runs, agc_step 3046 s, wake_burst 2881 s, tone_qmax 2616 s, model 2223 s, channel 1749 s, compression 863 s for its one run. The change does not explain that; the machine's load or speed likely does, which was not checked.

What is left is mostly real transients of the whole channel (tone_qmin, wake_burst, agc_step, channel, compression, model) and the fallback at ff_hot, where Newton iteration from the settle ends in NaN at every node.
