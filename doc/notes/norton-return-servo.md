# Return voltage of the Norton source

The input pin rests at 0.86 V at tt and 0.59 V at ss_cold, so a Norton source returned to a fixed 0.5 V pushes several nanoamps into the input, against a splitter bias of 5 nA. The first benches found the rest voltage with an operating point and re-parsed the deck, but d_cosim cannot run again after a reset, so the channel bench could not do the same.

The fixture returns the 100 Mohm and 2 pF to the output of a noiseless bench servo that follows the pin's own DC level, as a preamplifier's output bias would. Its time constant was 10 ms at first. Every operating point of the channel comes from a transient that starts from zero (doc/notes/channel-operating-point.md), and with 10 ms the servo was the slowest mode of that transient: at ss_cold its return was still 12 mV below the pin after 40 ms, which put about 0.1 nA into the input and kept the states moving. The servo is now 2 ms (2 Mohm and 1 nF).

At the tone frequency the 2 ms servo moves the return by 7% of the pin's own small swing. The pin's impedance (about nVT/2I_B, or 3.4 Mohm at Q-max) is about 6% of the source's 59 Mohm there, so by this estimate the source current changes by about 0.4%, a gain change of 0.04 dB. It was not simulated apart.
