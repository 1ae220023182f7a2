# Whole-channel runs of the model bench

The model bench compares its peak gain at Q-min with an .ac of the whole channel, and its peak gain and −3 dB width at Q-max with a second one. Each .ac is kept only when its operating point is a solution, that is when op_error_pct, the net current into the third biquad's first upper state over its loss current, is below 2%. The judge is that of ac_qmax, with the gate currents of the state copies counted, because the idle copy tunnels about 7.5 pA into the state at tt.

## Input return

With the transistor benches' fixture, a 10 ms servo returns the Norton source to the input pin's rest voltage. From a 2 ms transient operating point the servo is still moving, and at tt the point was 16.2% off at Q-min (2 uA into ENV_L1) and 90.2% off at Q-max. The model bench therefore returns the source to a fixed voltage, the rest voltage of the input pin that its own splitter and biquad deck finds at the same corner. At tt the Q-min point then came to 0.77% and at ff_hot to 0.73%, and the comparison ran, but at ss_cold it stayed 22.8% off. With the old judge and a 2 ms transient the Q-max point stayed 102% off at tt, 343% at ss_cold and 47% at ff_hot.

## Attempts at Q-max

1. The servo of the transistor benches and a 2 ms transient: 90.2% off at tt.
2. A fixed return at the pin's rest voltage and a 2 ms transient: 102% off at tt.
3. A fixed return, a 25 ms transient in 1 us steps and the net-current judge: 0.047% off at tt, so the comparison ran (the Q-min point, from a 2 ms transient, was 0.34% off).

Attempt 3 is the bench as committed. At tt it reads, from `signoff sim signoff/channel.toml model --corner tt --samples 0` with 8.6 pF state capacitors:

| Figure | Value |
|---|---|
| gain_error_db (Q-min) | 0.39 dB (model 2.78 dB, transistors 3.17 dB) |
| qmax_gain_error_db | 1.66 dB (model 66.49 dB, transistors 68.14 dB) |
| qmax_bandwidth_error_pct | 7.4% |

The 25 ms transient makes the bench's run at tt about ten minutes longer on a loaded machine (1074 s in all, with eight other runs beside it).
