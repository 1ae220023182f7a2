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

Each integrator state is a class-AB pair of positive currents whose only loss is IQ/2 a half, so a biquad's damping is one ratio of mirror currents and no state current is cancelled by another one. Every nanoamp bias line is a current that the bias core or the Q control sinks from a pMOS diode in its consumer, because an lv nMOS diode cannot hold 4 VT at a nanoamp at the fast corner and 70 C. The Q control follows IQ = I0/8 + (7/8) I0 (1 + tanh[β ln((ICP − Ith)/I0control)])/2 with β = 1. The threshold Ith subtracts from the envelope, so it enters the law with a negative sign, and the law clips at zero, which holds the channel at Q-max at rest.

## Results

The user's view of these figures, with min, typical and max over the corners, is in `doc/datasheet.md`.

The table is made by `tools/results_table.py` from the report of one run of `.ci/run` in a clean clone with an empty HOME, on commit e29a9ab, whose circuits and benches are those of this commit (43 minutes on 8 cores, last line SIGNOFF FAIL, with every failed item then listed in signoff/pending). A corner left blank is one that the row does not name, or one that gave no value there. The bias core's figures come from its extracted layout and every other block's from its schematic, and no figure comes from the behavioural model, which is not built yet. That run ended SIGNOFF FAIL because the pending list of that commit predated the merged blocks. `signoff/pending` was then written from its report, so every row that is not met now stands there with its reason, and no circuit or bench changed after the run.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Status |
|---|---|---|---|---|---|---|
| quiescent_power | ≤ 4 uW | 12.95 |  |  |  | pending |
| powerdown_current | ≤ 20 nA |  |  | 7.795 |  | met |
| bias_settle_enable | ≤ 1 ms | 1.13 |  | 0.6012 |  | pending |
| bias_settle_supply | ≤ 1 ms | 0.9996 | 1.464 | 0.3042 |  | pending |
| reference_startup | ≥ 1 nA | 2.055 | 1.696 | 2.598 |  | met |
| centre_frequency | ≥ 822.75 and ≤ 1371.25 Hz |  |  |  |  | pending |
| centre_frequency_mismatch | ≥ 822.75 and ≤ 1371.25 Hz |  |  |  | none of 16 | pending |
| thd_qmin | ≤ 5 % | 15.68 | 39.79 | 9.491 |  | pending |
| thd_qmin_mismatch | ≤ 5 % |  |  |  | 11.73 to 23.24, 5 of 8 | pending |
| input_noise | ≤ 60 pA |  |  |  |  | pending |
| channel_gain | ≥ 10 and ≤ 55 dB |  |  |  |  | pending |
| compression | ≥ 2 |  |  |  |  | pending |
| agc_stability | ≤ 25 % |  |  | 2.202 |  | pending |
| dynamic_range | ≥ 78 dB |  |  |  |  | pending |
| dynamic_range_stretch | ≥ 86 dB |  |  |  |  | stretch |
| model_agreement | ≤ 1.5 dB |  |  |  |  | pending |
| sequencer_bench | ≤ 0 | 0 |  |  |  | met |
| sequencer_reset | ≤ 0 | 0 |  |  |  | met |
| sequencer_slack_slow | ≥ 0 ns |  |  |  |  | pending |
| sequencer_slack_fast | ≥ 0 ns |  |  |  |  | pending |
| sequencer_routing | ≤ 0 |  |  |  |  | pending |

The input-referred noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in a transient. Rows of the project's own (block rows such as a biquad's Q-max, the headroom of each block, the bias lines' settling, the reference's loop gain and the AGC step from a settled state) are in `signoff/channel.toml`, and their figures are in the same run's report. The drawn bias core has its own configuration, `signoff/bias_core.toml` (DRC, LVS, extraction and the I0 line current at every corner, with a planted layout fault that LVS catches).

## Open items

The bias core is drawn and signed off on its own, and every channel bench simulates its extracted netlist. The block rows of the bias core, the reference loop, the interface, the sequencer and the envelope and Q control are met at tt, ss_cold and ff_hot, except the AGC's headroom at ss_cold and ff_hot. The rebuilt integrators meet one biquad's Q-max and Q-min at tt and ss_cold and over 16 mismatch samples. The whole channel does not work yet, and every row that needs it stands in `signoff/pending`:

- The whole channel has no operating point that is a solution. Newton iteration fails, and its transient fallback is still 5% off after 40 ms, so the .ac and .noise benches run no sweep and the transients do not start settled (doc/notes/channel-operating-point.md). Until the biquad outputs were cascoded, the channel also rang at rest (doc/notes/interstage-feedback.md).
- The quiescent power is above its limit, for reasons not yet found.
- At ff_hot one biquad's Q-max is 3.6, because the splitter halves rest at the wide devices' leakage floor (doc/notes/filter-ff-hot-floor.md).
- The headroom of the filter misses at every corner, and that of the AGC at ss_cold and ff_hot (doc/notes/agc-headroom.md).
- The IQ lines settle in 1.13 ms at tt after enable and 1.46 ms at ss_cold after a supply ramp since they became sinks, so both wake rows miss.
- The behavioural model, the sequencer's OpenROAD flow and the circuit and logic faults are not built yet.

`make crossings` runs each block's shortest bench at the four crossings of process, supply, temperature and passives, outside CI, and records every figure in `doc/crossings.md`.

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
| Layout | `layout/bias_core.py` draws ptat_ref and bias_mirrors from the kit's PCells into `build/gds/`; `layout/bias_core.png` is its picture |
| Sequencer | `rtl/wake_sequencer.sv`, testbenches in `tb/`, stock ORFS flow in `flow/` (`make flow`, into `build/flow/`) |
| Testbenches | `benches/*.sp`, one ngspice deck per figure, with `benches/fixture.spice` and `benches/controls.spice` |
| Measurements | `ozgf/` (THD, noise integration, settling, drift, resonance, compression, step overshoot), tests in `tests/` |
| Configuration | `signoff/channel.toml`, which includes the locked `signoff/channel.limits.toml`, `signoff/bias_core.toml`, and `signoff/pending` |
| Datasheet | `doc/datasheet.md`, its tables and curves written by `tools/datasheet.py` from one run's folder (`python3 tools/datasheet.py build/signoff/channel RUN_NAME`) |
| Notes | `doc/design_review.rst`, block guides and design notes in `doc/notes/`, recorded sweeps in `doc/` |

`make` netlists every leaf cell into `build/xschem/`, draws the bias core and compiles the sequencer for ngspice's d_cosim. While you work on one bench, run it alone at one corner:

```
signoff sim signoff/channel.toml tone_qmin --corner tt --samples 0
```

Four longer runs are make targets outside CI, each recording its results in `doc/`: `make crossings` (the crossings), `make cf-temperature` (the centre frequency at tt over 0, 27 and 70 C), `make agc-steps` (AGC steps ending near 100 nA and 1 uA) and `make sweep` (the model bench at every corner with the model's compression across the AGC law and its THD against input, in `doc/model-sweep.md`). The model itself is described in `doc/model.md`.

## Testbench times

The run times below come from the same CI run, one ngspice process a run, with up to eight at once.

| Bench | Runs | Longest run (min) | Longest at | All runs (min) |
|---|---|---|---|---|
| ac_qmax | 19 | 3.7 | tt_sample_10 | 30.3 |
| agc_clamp | 1 | 0.0 | ff_hot | 0.0 |
| agc_env | 3 | 3.7 | tt | 10.8 |
| agc_follower_loop | 3 | 0.0 | ff_hot | 0.0 |
| agc_headroom | 3 | 0.0 | ss_cold | 0.1 |
| agc_idle | 1 | 0.1 | tt | 0.1 |
| agc_law | 11 | 0.1 | tt_sample_2 | 0.7 |
| agc_step | 6 | 7.6 | tt | 41.2 |
| bias_dc | 3 | 0.5 | ss_cold | 1.1 |
| bias_start | 3 | 0.1 | ss_cold | 0.3 |
| bias_wake | 3 | 0.8 | ff_hot | 2.1 |
| channel | 3 | 10.2 | tt | 25.8 |
| compression | 1 | 1.8 | tt | 1.8 |
| filt_biquad | 19 | 7.4 | ff_hot | 71.1 |
| filt_stack_loop | 3 | 0.0 | ff_hot | 0.0 |
| headroom | 3 | 0.7 | ff_hot | 1.9 |
| idle | 1 | 1.1 | tt | 1.1 |
| noise_qmax | 1 | 0.7 | tt | 0.7 |
| pd_leak | 3 | 0.1 | tt | 0.1 |
| powerdown | 1 | 0.2 | ff_hot | 0.2 |
| ring_qmax | 3 | 0.1 | ss_cold | 0.3 |
| seq_cosim | 3 | 0.3 | ff_hot | 0.7 |
| startup | 3 | 0.8 | tt | 1.8 |
| tone_qmin | 13 | 7.6 | tt_sample_5 | 66.7 |
| wake_burst | 6 | 13.4 | tt_tone_amp_1u | 45.4 |
| wake_enable | 3 | 1.9 | ff_hot | 4.0 |
| wake_supply | 3 | 1.1 | ss_cold | 2.6 |
| total | 125 | 13.4 | wake_burst tt_tone_amp_1u | 311.1 |
