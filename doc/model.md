# Behavioural model

The model in `ozgf/model.py` describes the channel's gain, compression, distortion and noise with a few equations whose parameters come from transistor simulations of single blocks at one corner. The `model` bench in `signoff/channel.toml` runs those block simulations at every corner, builds the model from them, and prints the dynamic range, the idle Q and the agreement with a run of the whole channel. Nothing in the model is typed in from an earlier run.

## Equations

### Filter

Every biquad shares one pole pair. With s normalised to w0, a lowpass biquad is G/(s² + s/Q + 1), and the bandpass biquad, whose output adds IZ/I0 of its second state, is G_BP (s + wZ/w0)/(s² + s/Q + 1). The channel is the bandpass biquad followed by three lowpass biquads and the output stage's gain G_out:

H(f, r) = G_out H_BP(f, r) H_LP(f, r)³, with r = IQ/I0.

The design law is Q = I0/IQ. The simulated biquad departs from it through the lag of the gate capacitance on its nanoamp nodes, so the model holds 1/Q, w0, G, G_BP and wZ/w0 as straight lines in r between the two simulated points, r = 1/8 (Q-max) and r = 1 (Q-min). The lowpass biquad is measured as the second of two, fed by the first through the interstage cascode, so that its input and output see the levels of the signal path. The bandpass biquad's G_BP and wZ/w0 are fitted to its own .ac on the lowpass biquad's poles, because its numerator times the known denominator is a straight line in s. The response family of the datasheet is drawn at the r that gives Q = 1 to 8 on that line, so Q = 8 lies slightly beyond the simulated Q-max.

### Q control and envelope

The rectifier and the envelope lowpass are swept with a DC input current from −5 uA to 5 uA. Because the log-domain lowpass is linear in current and the rectifier has no memory at 1 kHz, the envelope of any input is the mean of that static curve over the input's waveform. A tone of peak A at IOUT reaches the rectifier as k_env A, where k_env is the envelope copy of the output stage over IOUT, so its envelope is the mean of the curve over one period of k_env A sin θ. Gaussian noise of rms σ gives the mean of the curve over a normal distribution of that σ.

The Q law IQ(ENV) is the same sweep read as IQ/I0 against the envelope copy, interpolated between its points. The envelope time constant is read from the envelope's −3 dB frequency in an .ac of the same block about a 20 nA input.

### Closed loop

For an input tone of peak A at frequency f, the loop settles where r = law(envelope(A_out(r))), and A_out(r) passes the tone through the four biquads. Each biquad compresses its own fundamental by 1/(1 + a L^p), where L is its input peak and a and p are fitted to the simulated biquad. The settled r is found by bisection, and the output against the input gives the compression curve.

### Distortion

The second and third harmonic ratios of one biquad at Q-min are taken at its input peak L by straight lines between the simulated levels on log axes. Above the largest level the last segment goes on, and below the smallest the k-th harmonic ratio falls as L^(k−1), as a weak nonlinearity does at small signals. Each biquad adds its harmonics at its own input level, the last biquad those measured at IOUT behind the output stage, and the later biquads filter each harmonic by their response at kf against f. Contributions of one order add in amplitude, the worst phase, and the THD is the root-sum-square of the second and third orders. The simulated biquad includes the splitter, so the splitter's own distortion enters each stage.

### Noise and dynamic range

The input-referred noise density S_in(f) of the splitter and the bandpass biquad at Q-max comes from .noise. The model shapes it by the whole filter, so the output noise is the integral of S_in(f)² |H(f, r)|² from 100 Hz to 10 kHz, and the noise floor is its root over the peak gain, with r at the law's value for zero envelope. The noise of the three lowpass biquads and of the output stage is left out, because the bandpass biquad's gain of about Q ahead of them divides it.

The dynamic range is 20 log10((A_5% / √2) / noise floor), where A_5% is the input peak at which the THD at Q-min reaches 5%. The harmonic laws are trusted up to 3 uA, half again the largest simulated tone. Where the THD stays below 5% up to there, A_5% is taken as 3 uA, model.thd_input_capped is 1, and the dynamic range is a lower bound.

The idle Q is found with the output noise from 10 Hz to 20 kHz rectified by the envelope detector, solving r = law(envelope(σ_out(r))).

## Parameters

Each parameter is taken by `benches/model.py` from its own decks, which include the corner's header and the cells' netlists. The bias lines of every block deck come from the first deck, so the block decks see the corner's I0.

| Parameter | Deck | Analysis |
|---|---|---|
| I0, IZ, I_B and the Q control's bias lines | bias core into pMOS consumer diodes | transient of 3 ms after EN |
| w0, Q and G at r = 1/8 and r = 1 | splitter and two lowpass biquads joined by the interstage cascode, the second into a fixed sink | .ac of the second biquad's pair over the first's, w0 where the phase crosses −90°, Q as the gain there over the gain at 20 Hz |
| Harmonics and compression of one biquad | the same deck, read at the first biquad's pair | transient with tones of 0.1, 0.5 and 2 uA peak at 1097 Hz, eight periods each, one after the other |
| G_BP and wZ/w0 at r = 1/8 and r = 1 | splitter and the bandpass biquad into a fixed sink | .ac |
| G_out, k_env, and the last biquad's harmonics | splitter, one lowpass biquad, the interstage cascode and the output stage | .ac and the same tones at Q-min, read at IOUT |
| S_in(f) | the same deck at Q-max | .noise from 5 Hz to 40 kHz |
| Envelope curve, Q law, time constant | rectifier, envelope lowpass and Q control | DC sweeps and .ac |
| Transistor peak gain at Q-min and Q-max | the whole channel, envelope held by 2 uA into ENV_L1 or at rest | .ac from its operating point |

Every filter deck prints how far the first upper state is off its charge balance (the currents of every device that feeds the state node against the current of its loss device), because ngspice returns a transient fallback point without a warning. A point more than 2% off is kept only when a 1 ms transient started from it moves that charge current by less than 0.01%, which a true solution does and a fallback point does not. At ff_hot the biquad's Q-min point is 3.4% off the balance by the leakage at 70 °C, and Newton iteration and a 150 ms transient give the same point, so it is a solution. The bench stops with an error on any other point.

The whole channel's .ac is compared only when its op_error_pct is below 2%. Otherwise model.gain_error_db is not printed, and the rows that read it are not measured. The whole channel's input is returned to the rest voltage of the input pin that the block deck finds, in place of the transistor benches' 10 ms servo, which is still moving at the end of a short fallback transient.

## Figures

| Figure | Meaning |
|---|---|
| model.dr_db | Dynamic range, 5% THD input at Q-min over the noise floor at Q-max |
| model.gain_error_db | Model's peak gain at Q-min against the whole channel's .ac at Q-min |
| model.qmax_gain_error_db, model.qmax_bandwidth_error_pct | The same comparison at Q-max, peak gain and −3 dB width |
| model.idle_q, model.idle_q_error_pct | Q at rest with the channel's own noise, and its difference from the model's Q at zero envelope |
| model.cf_hz | Peak frequency of the model at Q-max |
| model.thd_input_ua, model.thd_input_capped | Input peak at 5% THD at Q-min, and whether it is the 3 uA bound |
| model.noise_floor_pa | Input-referred noise at Q-max, 100 Hz to 10 kHz |

`make sweep` runs the bench at every corner and records these figures, with the model's compression across the AGC law and its THD against input, in doc/model-sweep.md, which names the commit and the run folder that made them. The bench writes model.json in its run folder with the response family, the compression and THD curves, the noise density, these figures and every parameter, from which `tools/model_sweep.py` rebuilds the model.

## Limits

ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise floor is therefore an estimate from .noise of two blocks, and the idle Q assumes Gaussian noise. The bias lines of the block decks are ideal sources at the bias core's currents, so the mirrors' own noise and mismatch are not in the noise density. The harmonic ratios are simulated at 0.1, 0.5 and 2 uA and extended beyond them as described above.
