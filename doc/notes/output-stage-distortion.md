# Distortion of a biquad into its real load

The model bench runs three tones at Q-min (0.5, 1 and 2 uA peak at 1097 Hz, eight periods each) through the splitter and a lowpass biquad with three different loads. The figures below are from the bench at tt, and the 1 uA figure at ss_cold is given where it was read.

| Load of the biquad's pair | THD at 0.5 uA | at 1 uA | at 2 uA | Second harmonic at 1 uA |
|---|---|---|---|---|
| Fixed sink at 0.9 V, as in the filt_biquad bench | 0.94% | 1.43% (0.80% at ss_cold) | 2.66% | 0.012 |
| The interstage cascode and the next biquad's input, as in the signal path | 3.82% | 7.13% (6.37% at ss_cold) | 11.7% | 0.068 |
| The interstage cascode and the output stage, read at IOUT | 2.61% | 5.7% (5.34% at ss_cold) | 9.92% | 0.052 |

With its real load the biquad makes four to five times the distortion that the fixed sink shows, and most of it is second harmonic. A second harmonic in a class-AB pair comes from a difference between the paths of the two halves, which turns their common mode, growing with the square of the signal, into the differential output. Into the sink both halves see the same fixed drain voltage. Behind the cascode the upper half's drain follows the cascode's source and the lower half's drain the next stage's input, so the two copies run at different and signal-dependent drain voltages. This was not run apart further.

The model takes the harmonics of the first three biquads from the run into the next biquad and those of the last one from the run at IOUT. The later biquads filter the harmonics of the earlier ones strongly at Q-min, so the channel's THD in the model is set mostly by the last biquad and the output stage. The channel's own tone bench (thd_qmin) can't yet confirm it, because the whole channel has no operating point that is a solution.
