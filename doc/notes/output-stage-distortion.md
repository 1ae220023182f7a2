# Distortion of the last biquad into the output stage

The model bench runs the same three tones at Q-min (0.5, 1 and 2 uA peak at 1097 Hz) through the splitter and a lowpass biquad twice. Into a fixed sink at 0.9 V the biquad's pair carries 0.94%, 1.43% and 2.66% THD at tt. Into the interstage cascode and the output stage, read at IOUT, the same tones carry 2.61%, 5.7% and 9.92%, mostly second harmonic (0.052 of the fundamental at 1 uA against 0.012 into the sink). At ss_cold the figures are 0.80% into the sink and 5.34% at IOUT for the 1 uA tone.

The output stage mirrors the lower half through an nMOS diode of 4/2 um and passes the upper half through its mute switch, so the two halves reach IOUT through paths of different gain and different drain voltage. A gain mismatch between the halves of a class-AB pair turns the common mode of the pair, which grows with the square of the signal, into a second harmonic. The cause was not run apart further.

The model takes the harmonics of the last biquad from the run at IOUT and those of the other three from the run into the sink, so the channel's THD in the model is set mostly by the output stage. The channel's own tone bench (thd_qmin) can't yet confirm it, because the whole channel has no operating point that is a solution.
