# Return voltage of the Norton source

The input pin rests at 0.86 V at tt and 0.59 V at ss_cold, so a Norton source returned to a fixed 0.5 V pushes several nanoamps into the input, against a splitter bias of 5 nA. The first benches found the rest voltage with an operating point and re-parsed the deck, but d_cosim cannot run again after a reset, so the channel bench could not do the same.

The fixture now returns the 100 Mohm and 2 pF to the output of a slow, noiseless bench servo (10 ms) that follows the pin's own DC level, as a preamplifier's output bias would. At the tone frequency the servo moves the return by 1.5% of the pin's own small swing, which changes the source current by far less than 0.1%.
