# Whole-channel runs of the model bench

The model bench compares its peak gain at Q-min with an .ac of the whole channel, and its peak gain and −3 dB width at Q-max with a second one. Each .ac runs only from an operating point whose op_error_pct (the third biquad's first upper state, charge current against loss current) is below 2%.

## Input return

With the transistor benches' fixture, a 10 ms servo returns the Norton source to the input pin's rest voltage. From a 2 ms transient operating point the servo is still moving, and at tt the point was 16.2% off at Q-min (2 uA into ENV_L1) and 90.2% off at Q-max. The model bench therefore returns the source to a fixed voltage, the rest voltage of the input pin that its own splitter and biquad deck finds at the same corner. At tt the Q-min point then came to 0.77% and at ff_hot to 0.73%, and the comparison ran, but at ss_cold it stayed 22.8% off. The Q-max point stayed 102% off at tt, 343% at ss_cold and 47% at ff_hot, so no comparison at Q-max is printed.

## Attempts at Q-max

1. The servo of the transistor benches and a 2 ms transient: 90.2% off at tt.
2. A fixed return at the pin's rest voltage and a 2 ms transient: 102% off at tt.

The slow mode that keeps the channel's operating point from settling at Q-max is the subject of the channel operating-point note.
