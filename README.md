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

RESULTS_TABLE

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

DECK_TIMES
