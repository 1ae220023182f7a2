# Signal path operating point at ss_cold

The signal path has no DC operating point at ss_cold in filt_ac and filt_tone. Gmin and source stepping fail, and ngspice falls back to a transient operating point that has not settled. In that state every bias stack has D2 and N1D at VDD and the follower bias diode PB within 20 mV of VDD, so every AC figure is void. A transient start of the same netlist settles normally, with the input splitter's D2 at 91 mV and the states near 0.89 V.

The failure depends on the corner and on the size of the netlist, not on the supply. The operating point converges at ss and 10 C, at tt and 0 C, and for the input splitter with up to two lowpass biquads, or with the bandpass biquad alone. It fails at ss and 0 C even at 1.2 V, with or without the zero scaler, and with nodesets taken from a settled transient. The cause has not been found.

Widening MG2F to W/L 20 gave the stack sink 0.14 V at ss_cold, but it did not help the operating point. At ff_hot it left MG2 with 23 mV across it, so MG2F stays at W/L 2. The stack sink still has only about 4 VT at ss_cold.
