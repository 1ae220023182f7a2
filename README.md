# OZGF analysis channel at 1097 Hz on IHP SG13G2

This hard macro is one analysis channel of a biomimetic filterbank for a fully implantable cochlear-implant processor. It takes a bidirectional microphone current, splits it into two positive currents, filters the pair through a class-AB log-domain fourth-order One-Zero-Gammatone filter (one bandpass biquad with a zero and three lowpass biquads) centred at 1097 Hz, and returns a compressed, band-limited output current. Its own output envelope sets the Q of all four biquads between 8 and 1, so the gain at the centre frequency falls as the input grows. A PTAT nanoamp reference makes I0 track VT, so the centre frequency w0 = ln K/(RC) does not depend on temperature. Every analog block is built from sg13_lv MOS in weak inversion, cap_cmim and rppd, and a SystemVerilog sequencer clamps the envelope and the filter states and mutes the output for 1280 clock periods (39 ms) after each wake-up.

```
          VDDA (switched by EN)
  IIN ──► splitter ──► BP biquad ──► LP biquad ──► LP biquad ──► LP biquad ──► output stage ──► IOUT
  (Norton)               (I0, IZ, IQ)   (I0, IQ)      (I0, IQ)      (I0, IQ)     │ IENV copy   (stimulator mirror)
                                                                                  ▼
                          IQ ×8 ◄── Q control ◄── envelope lowpass ◄── rectifier splitter
                                      ▲               (CLAMP)
  ENV_L1 ENV_L2 ENV_H1 ENV_H2 ────────┘   ENV_OUT ◄── envelope copy
  EN ──► header switch and reference power-down     CLK RST_N EN VDDA_OK ──► wake sequencer (VDDD switched by EN) ──► CLAMP MUTE READY
  bias core (drawn): PTAT reference with start-up and VDDA_OK ──► mirror bank ──► I0, IZ, I_B, Itail, offset, envelope biases (sunk)
```

Each integrator state is a class-AB pair of positive currents that loses IQ/2 a half, so a biquad's damping is one ratio of mirror currents and no state current is cancelled by another one. Each half also loses x_u x_l/30, the same in both halves, which damps only the common mode of the pair, so that the common mode no longer follows the rectified signal with a gain of 16 at Q-max (doc/notes/state-common-mode.md). Every nanoamp bias line is a current that the bias core or the Q control sinks from a pMOS diode in its consumer, because an lv nMOS diode cannot hold 4 VT at a nanoamp at the fast corner and 70 C. The Q control follows IQ = I0/8 + (7/8) I0 (1 + tanh[β ln((ICP − Ith)/I0control)])/2 with β close to 1 at the typical corner, and lower (a flatter law) at the fast corner and 70 °C. The threshold Ith subtracts from the envelope, so it enters the law with a negative sign, and the law clips at zero, which holds the channel at Q-max at rest.

## Results

The user's view of these figures, with min, typical and max over the corners, is in `doc/datasheet.md`.

The table is made by `tools/results_table.py` from the report of one run of `.ci/run` in a clean clone with an empty HOME, on commit 5feff67 (about 78 minutes on 8 cores, last line SIGNOFF FAIL). Two differences separate that run from this commit. The run had state capacitors of 8.6 pF, which centred the channel at 1097.8 Hz at tt but raised one biquad's Q-min to 1.257 at ss_cold against its limit of 1.25, a row met before, so this commit takes them back to 10 pF (doc/notes/centre-frequency-centring.md). With 10 pF the centre frequency is 950 Hz at tt and 810.8 Hz at ss_cold, and the tone benches at 1097 Hz sit off the Q-max peak. The model bench of this commit also settles the whole channel at Q-max for 25 ms, so that it prints its Q-max comparison (doc/notes/model-channel-runs.md). The run's other failure was a pending goal that it met. A corner left blank is one that the row does not name, or one that gave no value there. The bias core's figures come from its extracted layout, dynamic_range and model_agreement from the behavioural model, and every other figure from the schematics.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Status |
|---|---|---|---|---|---|---|
| quiescent_power | ≤ 4 uW | 1.718 |  |  |  | met |
| powerdown_current | ≤ 20 nA |  |  | 7.795 |  | met |
| bias_settle_enable | ≤ 1 ms | 1.125 |  | 0.6048 |  | pending |
| bias_settle_supply | ≤ 1 ms | 1.007 | 1.46 | 0.3076 |  | pending |
| reference_startup | ≥ 1 nA | 2.055 | 1.696 | 2.598 |  | met |
| centre_frequency | ≥ 822.75 and ≤ 1371.25 Hz | 1098 |  | 1159 |  | pending |
| centre_frequency_mismatch | ≥ 822.75 and ≤ 1371.25 Hz |  |  |  | 1024 to 1132, 10 of 16 | pending |
| thd_qmin | ≤ 5 % | 8.803 | 45.12 | 11.95 |  | pending |
| thd_qmin_mismatch | ≤ 5 % |  |  |  | 7.039 to 12.85, 4 of 8 | pending |
| input_noise | ≤ 60 pA | 6.689 |  |  |  | met |
| channel_gain | ≥ 10 and ≤ 55 dB | 26.49 |  | 28.95 |  | pending |
| compression | ≥ 2 | 3.293 |  |  |  | met |
| agc_stability | ≤ 25 % | 10.19 |  | 1.217 |  | pending |
| dynamic_range | ≥ 78 dB | 100.1 | 114 | 63.07 |  | pending |
| dynamic_range_stretch | ≥ 86 dB | 100.1 | 114 | 63.07 |  | stretch |
| model_agreement | ≤ 1.5 dB | 0.3906 |  | 0.0174 |  | pending |
| sequencer_bench | ≤ 0 | 0 |  |  |  | met |
| sequencer_reset | ≤ 0 | 0 |  |  |  | met |
| sequencer_slack_slow | ≥ 0 ns | 0.2735 |  |  |  | met |
| sequencer_slack_fast | ≥ 0 ns | 0.1152 |  |  |  | met |
| sequencer_routing | ≤ 0 | 0 |  |  |  | met |

The input-referred noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in a transient. Rows of the project's own (block rows such as a biquad's Q-max, the headroom of each block, the bias lines' settling, the reference's loop gain and the AGC step from a settled state) are in `signoff/channel.toml`, and their figures are in the same run's report. The drawn bias core has its own configuration, `signoff/bias_core.toml` (DRC, LVS, extraction and the I0 line current at every corner, with a planted layout fault that LVS catches).

## Open items

The bias core is drawn and signed off on its own, and every channel bench simulates its extracted netlist. The whole channel now has an operating point that is a solution at every corner with 10 pF state capacitors (and at tt and ff_hot with 8.6 pF), judged by the net current into one state node. The benches at rest and at Q-max reach it by Newton iteration from a stored rest point, and at ff_hot, where Newton iteration fails, by a 25 ms transient in 1 us steps (doc/notes/channel-operating-point.md, doc/notes/ci-time.md). The sequencer's flow, the behavioural model and all four planted faults are built, and the faults are caught. What is not met stands in `signoff/pending`:

- At Q-min the output of the 1 uA tone carries a DC of 18.9% of its fundamental at tt (25.6% at ss_cold, 54.3% at ff_hot), because the common mode of each state still follows the rectified signal, with a DC gain of 2 there, and the unequal paths of the two halves turn part of it into output DC. At Q-max the product loss holds that DC within 5% at 0.3 and 3 nA at tt, and at a 30 nA tone, which drives the output to 3.6 uA, it is 27.9% (`tone_qmax`, doc/notes/state-common-mode.md).
- The whole channel's ring at rest decays with Q 6.96 at tt and 7.48 at ss_cold, where it grew before the product loss (ring_qmax). At ss_cold its peak sits at 849 Hz, so the tone rows at 1097 Hz meet a gain of about 15 dB there, and several channel transients still stop with 'timestep too small' at the Norton servo's sense node (wake_enable 0.2 ms after EN, the loud wake burst at 43 ms).
- THD at the 1 uA tone at Q-min is 10.3% at ff_hot (1.33% at tt). A biquad into its real load (the interstage cascode and the next biquad) makes four to five times the distortion that it makes into a fixed sink, mostly second harmonic (doc/notes/output-stage-distortion.md).
- At ff_hot one biquad's Q-max is 2.82 on the schematic, because the splitter halves rest at the wide devices' leakage floor (doc/notes/filter-ff-hot-floor.md). The model's dynamic range there is 75.7 dB for the same reason.
- The headroom of the filter misses at every corner, and that of the AGC at ss_cold and ff_hot (doc/notes/agc-headroom.md).
- The IQ lines settle in 1.14 ms at tt after enable and 1.49 ms at ss_cold after a supply ramp, so both wake rows miss.
- CI's run of 0169a53 took 5621 s, and its runs of 117636c and 65596a6 did not finish within CI's 7200 s, against the 30-minute aim. Stored rest points for the Q-max benches and a deck of its own for the filter's mismatch samples took a whole `.ci/run` here from 9426 s (0a2c33d) to 6063 s (5dbc6cb), its channel spec check from 8200 s to 4890 s; CI's run of 45190ea took 6247 s (doc/notes/ci-time.md).

`make points` settles the whole channel, the Q-max tone circuit and one biquad from ngspice's default start over 45 ms at each corner, and stores the Newton solution from there in `benches/points/` for `benches/settled.py`; it must run again after a change of the circuit, or those benches fall back to their slow start. `make crossings` runs each block's shortest bench at the four crossings of process, supply, temperature and passives, outside CI, and records every figure in `doc/crossings.md`.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which the project needs and does not contain. `make test` runs the Python tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, the one list of what is not met yet. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine of the project's kind (IHP SG13G2 under `$PDK_ROOT`, with ngspice, xschem, KLayout, Icarus and `signoff` on the path), two commands set up and run everything:

```
python3 -m pip install ".[test]"
make test
```

`.ci/run` does the same after installing its system packages.

## Pins

The pins, the operating range and the wake-up behaviour are in `doc/datasheet.md`.

## Views

| View | Files |
|---|---|
| Leaf cells (xschem) | `xschem/ptat_ref.sch`, `bias_mirrors.sch`, `pd_switch.sch`, `seq_switch.sch`, `gms_split.sch`, `cab_integrator.sch`, `pair_scaler.sch`, `out_stage.sch`, `env_rectifier.sch`, `env_lpf.sch`, `q_control.sch` |
| Levels above (SPICE) | `spice/bias_core.spice`, `spice/filter.spice`, `spice/agc.spice`, `spice/channel.spice` |
| Layout | `layout/bias_core.py` draws ptat_ref and bias_mirrors from the kit's PCells into `build/gds/`; `layout/bias_core.png` is its picture; `tools/latchup.py` (`make latchup`) judges every part of their N+ Activ against the kit's 20 µm tie distance (LU.b), which the kit's deck judges by whole polygons |
| Sequencer | `rtl/wake_sequencer.sv`, testbenches in `tb/`, stock ORFS flow in `flow/` (`make flow`, into `build/flow/`) |
| Testbenches | `benches/*.sp`, one ngspice deck per figure, with `benches/fixture.spice`, `benches/ports.spice` and `benches/controls.spice`; `benches/settled.py` runs the .ac, .noise, idle, Q-max tone, ring and filter-mismatch decks from the stored rest points in `benches/points/` |
| Measurements | `ozgf/` (THD, noise integration, settling, drift, resonance, compression, step overshoot), tests in `tests/` |
| Model | `ozgf/model.py`, its command bench `benches/model.py`, described in `doc/model.md` |
| Configuration | `signoff/channel.toml`, which includes the locked `signoff/channel.limits.toml`, `signoff/bias_core.toml`, and `signoff/pending` |
| Datasheet | `doc/datasheet.md`, its tables and curves written by `tools/datasheet.py` from one run's folder (`python3 tools/datasheet.py build/signoff/channel RUN_NAME`) |
| Notes | `doc/design_review.rst`, block guides and design notes in `doc/notes/`, recorded sweeps in `doc/` |

`make` netlists every leaf cell into `build/xschem/`, draws the bias core and compiles the sequencer for ngspice's d_cosim. While you work on one bench, run it alone at one corner:

```
signoff sim signoff/channel.toml tone_qmin --corner tt --samples 0
```

Four longer runs are make targets outside CI, each recording its results in `doc/`: `make crossings` (the crossings), `make cf-temperature` (the centre frequency at tt over 0, 27 and 70 C), `make agc-steps` (AGC steps ending near 100 nA and 1 uA) and `make sweep` (the model bench at every corner with the model's compression across the AGC law and its THD against input, in `doc/model-sweep.md`). The model itself is described in `doc/model.md`.

## Testbench times

The run times below come from the same CI run, one ngspice process a run, with up to eight at once. The command benches are not in the table: the model bench took 532 s at tt, 359 s at ss_cold and 1029 s at ff_hot, and the flow bench about 2 minutes.

| Bench | Runs | Longest run (min) | Longest at | All runs (min) |
|---|---|---|---|---|
| ac_qmax | 19 | 17.3 | tt_sample_14 | 144.0 |
| agc_clamp | 1 | 0.1 | ff_hot | 0.1 |
| agc_env | 3 | 4.2 | tt | 12.0 |
| agc_follower_loop | 3 | 0.0 | ff_hot | 0.0 |
| agc_headroom | 3 | 0.0 | ss_cold | 0.1 |
| agc_idle | 1 | 0.1 | tt | 0.1 |
| agc_law | 11 | 0.1 | ss_cold | 0.7 |
| agc_step | 6 | 10.6 | ss_cold | 50.4 |
| bias_dc | 3 | 0.5 | ss_cold | 1.2 |
| bias_start | 3 | 0.1 | ss_cold | 0.3 |
| bias_wake | 3 | 0.7 | tt | 2.1 |
| channel | 3 | 14.4 | tt | 33.2 |
| compression | 1 | 12.1 | tt | 12.1 |
| filt_biquad | 19 | 9.0 | ff_hot | 68.8 |
| filt_stack_loop | 3 | 0.0 | ff_hot | 0.0 |
| headroom | 3 | 0.6 | tt | 1.5 |
| idle | 1 | 8.2 | tt | 8.2 |
| noise_qmax | 1 | 6.0 | tt | 6.0 |
| pd_leak | 3 | 0.0 | tt | 0.1 |
| powerdown | 1 | 0.2 | ff_hot | 0.2 |
| ring_qmax | 3 | 11.3 | tt | 22.2 |
| seq_cosim | 3 | 0.3 | ff_hot | 0.7 |
| startup | 3 | 1.1 | ss_cold | 2.3 |
| tone_qmin | 13 | 9.3 | ss_cold | 68.2 |
| wake_burst | 6 | 11.8 | tt_tone_amp_1u | 41.3 |
| wake_enable | 3 | 2.5 | ff_hot | 5.0 |
| wake_supply | 3 | 1.3 | ss_cold | 2.7 |
| total | 125 | 17.3 | ac_qmax tt_sample_14 | 483.3 |
