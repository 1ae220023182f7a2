# nMOS mirrors at nanoamps in the AGC

The first Q control used sg13_lv_nmos mirrors of W/L 0.5/10 and 1/4 at 1 to 10 nA. At ff_hot the Q-max ratio IQ/I0 came out at 0.26 instead of 0.125, and the envelope was 1.5 to 1.9 times too large. The long-channel lv nMOS has a threshold near 0.1 V at ff_hot, so a diode at 1 nA sits at one or two VT and is not saturated, and its copy at a high drain voltage carries more. The same devices also gained 34% to 69% between 0.15 V and 1.2 V of drain voltage at tt, and narrow or long devices carried up to 2.4 times the current per square of short ones, so ratios set by W/L were wrong.

Every nMOS mirror that carries a precise current is therefore cascoded, uses W = 0.15 um with a long channel (40 um at 5 nA, 100 um at 1 nA), and sets its ratio by unit count with equal geometry. The IQ floor is taken from IOFS alone through one mirror instead of as the difference IOFS - ITAIL.

Large gates leak at these currents. A cascoded ITAIL mirror of 20 devices of 0.15/100 lost about 7% of the 1 nA line to gate tunnelling. Without a cascode, the tail was 10% high at ff_hot, because the 0.15/100 diode sits at about 2 VT there and its copy at the pair node does not. Q-min then read 1.10 and the law error was 10% of I0. The tail mirror now has short 0.15/20 cascodes, whose gates add little area to the ITAIL node. Its copy ratio is 0.96, 0.97 and 0.97 of nine at tt, ss_cold and ff_hot. The remaining 3% to 4% is gate current of the nine copies at tt, so keep gate area on nanoamp nodes small.

Longer tail devices made matters worse. At 0.15/500 the copy carried only 0.61 (tt) and 0.42 (ff_hot) of nine times the line, all of it lost to gate current.
