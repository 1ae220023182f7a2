# Starting the tone benches near the settled envelope

The first tone benches set an initial condition on the envelope capacitor and extrapolated its settled value from three points of a first run. The extrapolated start came out 0.3 V below the capacitor's settled voltage, and the envelope then drifted by 7% over the measured periods. The capacitor is not the lowpass's only slow state: the envelope current kept relaxing over 60 ms while the capacitor voltage stayed within 1 mV, because the reference branch and its follower settle on their own.

The benches now run one 30 ms transient from the enabled state with the tone applied. The AGC attack reaches Q-min within about 10 ms, and over the ten measured periods IQ moves by less than 0.5% at tt. The envelope itself still relaxes with its 50 ms corner, by about 5% over those periods, and both drifts are printed. At Q-min the law is saturated, so the envelope's drift barely moves Q.
