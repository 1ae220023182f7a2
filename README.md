# OZGF analysis channel at 1097 Hz on IHP SG13G2

This hard macro is one analysis channel of a biomimetic filterbank for a fully implantable cochlear-implant processor. It takes a bidirectional microphone current, splits it into two positive currents, filters the pair through a class-AB log-domain fourth-order One-Zero-Gammatone filter (one lossy bandpass biquad and three lowpass biquads) centred at 1097 Hz, and returns a compressed, band-limited output current. Its own output envelope sets the Q of all four biquads between 8 and 1, so the gain at the centre frequency falls as the input grows. A PTAT nanoamp reference makes I0 track VT, so the centre frequency w0 = ln K/(RC) does not depend on temperature. Every analog block is built from sg13_lv MOS in weak inversion, cap_cmim and rppd, and a SystemVerilog sequencer clamps and mutes the channel for 1024 clock periods after each wake-up.

```
          VDDA (switched by EN)
  IIN ──► splitter ──► BP biquad ──► LP biquad ──► LP biquad ──► LP biquad ──► output stage ──► IOUT
  (Norton)               (I0, IZ, IQ)   (I0, IQ)      (I0, IQ)      (I0, IQ)     │ IENV copy   (stimulator mirror)
                                                                                  ▼
                          IQ ×8 ◄── Q control ◄── envelope lowpass ◄── rectifier splitter
                                      ▲               (CLAMP)
  ENV_L1 ENV_L2 ENV_H1 ENV_H2 ────────┘   ENV_OUT ◄── envelope copy
  EN ──► header switch and reference power-down     CLK RST_N EN VDDA_OK ──► wake sequencer ──► CLAMP MUTE READY
  bias core: PTAT reference with start-up and VDDA_OK ──► mirror bank ──► I0, IZ, I_B, Itail, offset, envelope biases
```

## Results

The table is made by `tools/results_table.py` from the report of the sign-off run named below it. A figure with no value did not run or gave no value there, and every row that is not met stands in `signoff/pending` with its reason. All figures come from schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the behavioural model is not built yet.

It comes from one run of `.ci/run` in a clean clone with an empty HOME, on commit 027c442, whose circuits and benches are those of this commit (2256 s on 8 cores, last line SIGNOFF OPEN). A corner left blank is one that the row does not name, or one that gave no value.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Status |
|---|---|---|---|---|---|---|
| quiescent_power | ≤ 4 uW | 1.009 |  |  |  | met |
| powerdown_current | ≤ 20 nA |  |  | 6.481 |  | met |
| bias_settle_enable | ≤ 1 ms | 0.464 |  | 0.4267 |  | pending |
| bias_settle_supply | ≤ 1 ms | 0.4222 | 0.8566 | 0.1836 |  | met |
| reference_startup | ≥ 1 nA | 2.096 | 1.729 | 2.746 |  | met |
| centre_frequency | ≥ 822.75 and ≤ 1371.25 Hz | 1025 |  |  |  | pending |
| centre_frequency_mismatch | ≥ 822.75 and ≤ 1371.25 Hz |  |  |  | 1010 to 1106, 15 of 16 | pending |
| thd_qmin | ≤ 5 % | 2.174 | 2.03 | 90.1 |  | pending |
| thd_qmin_mismatch | ≤ 5 % |  |  |  | 1.287 to 4.621, 8 of 8 | met |
| input_noise | ≤ 60 pA | 3.594 |  |  |  | met |
| channel_gain | ≥ 10 and ≤ 55 dB | 30.14 | 14.72 | -43.5 |  | pending |
| compression | ≥ 2 | 3.027 |  |  |  | met |
| agc_stability | ≤ 25 % | 27.46 | 464.2 | 39.15 |  | pending |
| dynamic_range | ≥ 78 dB |  |  |  |  | pending |
| dynamic_range_stretch | ≥ 86 dB |  |  |  |  | stretch |
| model_agreement | ≤ 1.5 dB |  |  |  |  | pending |
| sequencer_bench | ≤ 0 | 0 |  |  |  | met |
| sequencer_reset | ≤ 0 | 0 |  |  |  | met |
| sequencer_slack_slow | ≥ 0 ns |  |  |  |  | pending |
| sequencer_slack_fast | ≥ 0 ns |  |  |  |  | pending |
| sequencer_routing | ≤ 0 |  |  |  |  | pending |

Rows of the project's own (block rows such as the biquad's Q-max, the bias lines' settling and the leakage of the envelope clamp) are in `signoff/channel.toml`, and their figures are in the same run's report.

## Open items

The first cut works at the typical corner, where every nominal row that runs is met except the AGC step's overshoot (27% against 25%). Its mismatch rows at tt are met for THD but not for the centre frequency (one of 16 samples has no operating point) or for one biquad's Q-max. Its largest faults are these, and each stands in `signoff/pending` with a note in `doc/notes/`:

- At ff_hot the filter's nMOS signal mirrors sit near zero gate voltage and copy several times their input, so every filter state latches and the filter rows fail there.
- At ss_cold the signal path has no DC operating point, although its transients run (THD 2.0%, gain 14.7 dB at 10 nA, Q-max 6.9).
- Over mismatch the damping of one biquad spreads from Q-max 3.4 to 57, with one sample that rings and grows.
- The behavioural model, the sequencer's OpenROAD flow, the drawn bias core and the planted faults are not built yet.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which the project needs and does not contain. `make test` runs the Python tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, the one list of what is not met yet. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine of the project's kind (IHP SG13G2 under `$PDK_ROOT`, with ngspice, xschem, Icarus and `signoff` on the path), two commands set up and run everything:

```
python3 -m pip install ".[test]"
make test
```

`.ci/run` does the same after installing its system packages.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.08 V to 1.32 V | Analog supply, switched inside by a pMOS header |
| VDDD | supply | 1.08 V to 1.32 V | Always-on supply of the sequencer |
| EN | input | VDDD | Low is power-down; clears the sequencer at once |
| CLK, RST_N | input | VDDD | 32.768 kHz sequencer clock and power-on reset |
| READY | output | VDDD | High once CLAMP and MUTE are released |
| IIN | input | about 0.86 V at tt | Bidirectional input current |
| IOUT | output | 0.3 V to VDDA − 0.3 V | Bidirectional output current into a stimulator-input mirror |
| ENV_L1, ENV_L2, ENV_H1, ENV_H2 | input | current | Neighbour envelopes, tied off in this channel |
| ENV_OUT | output | current | Copy of this channel's envelope |

## Views

| View | Files |
|---|---|
| Leaf cells (xschem) | `xschem/ptat_ref.sch`, `bias_mirrors.sch`, `pd_switch.sch`, `gms_split.sch`, `cab_integrator.sch`, `pair_scaler.sch`, `out_stage.sch`, `env_rectifier.sch`, `env_lpf.sch`, `q_control.sch` |
| Levels above (SPICE) | `spice/bias_core.spice`, `spice/filter.spice`, `spice/agc.spice`, `spice/channel.spice` |
| Sequencer | `rtl/wake_sequencer.sv`, testbenches in `tb/` |
| Testbenches | `benches/*.sp`, one ngspice deck per figure, with `benches/fixture.spice` and `benches/controls.spice` |
| Measurements | `ozgf/` (THD, noise integration, settling, drift, resonance, compression), tests in `tests/` |
| Configuration | `signoff/channel.toml`, which includes the locked `signoff/channel.limits.toml`, and `signoff/pending` |
| Notes | `doc/design_review.rst`, block guides and design notes in `doc/notes/` |

`make` netlists every leaf cell into `build/xschem/` and compiles the sequencer for ngspice's d_cosim. While you work on one bench, run it alone at one corner:

```
signoff sim signoff/channel.toml tone_qmin --corner tt --samples 0
```

## Testbench times

The run times below come from the same CI run, one ngspice process a run, with up to eight at once. The clocked channel bench is the longest, and stands in the pending list for it.

| Bench | Runs | Longest run (min) | Longest at | All runs (min) |
|---|---|---|---|---|
| ac_qmax | 19 | 2.7 | tt_sample_9 | 7.5 |
| agc_clamp | 1 | 0.0 | ff_hot | 0.0 |
| agc_env | 3 | 3.8 | ss_cold | 10.2 |
| agc_follower_loop | 3 | 0.0 | ff_hot | 0.1 |
| agc_idle | 1 | 0.0 | tt | 0.0 |
| agc_law | 11 | 0.1 | tt_sample_5 | 1.0 |
| agc_step | 3 | 3.2 | tt | 7.1 |
| bias_dc | 1 | 0.0 | tt | 0.0 |
| bias_start | 3 | 0.1 | ff_hot | 0.1 |
| bias_wake | 3 | 0.1 | ss_cold | 0.2 |
| channel | 3 | 32.7 | ff_hot | 93.7 |
| compression | 1 | 4.0 | tt | 4.0 |
| filt_biquad | 11 | 0.5 | tt_sample_3 | 3.6 |
| filt_stack_loop | 3 | 0.0 | tt | 0.0 |
| idle | 1 | 0.2 | tt | 0.2 |
| noise_qmax | 1 | 0.1 | tt | 0.1 |
| pd_leak | 3 | 0.0 | ff_hot | 0.1 |
| powerdown | 1 | 0.0 | ff_hot | 0.0 |
| ring_qmax | 3 | 1.8 | ss_cold | 4.2 |
| seq_cosim | 3 | 0.6 | tt | 1.7 |
| startup | 3 | 0.3 | ss_cold | 0.8 |
| tone_qmin | 11 | 3.8 | ss_cold | 29.5 |
| wake_enable | 3 | 0.4 | tt | 1.0 |
| wake_supply | 3 | 0.5 | ss_cold | 1.0 |
