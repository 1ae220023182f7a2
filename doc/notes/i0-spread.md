# Spread of the I0 lines

A 30-sample mismatch run of bias_dc at tt gave a sigma of 0.87% on each I0 line, above the 0.7% that the centre-frequency budget allows. About two thirds of it was common to the four lines. It came from the nMOS pairs, M3 against M4 in the reference and M19 against M4 in the bank, whose 640 um2 gave 0.66% each at the nMOS A_VT of 3.9 mV um.

The nMOS devices were enlarged to 16 um by 160 um (2560 um2) and the bank slaves and master were lengthened from L = 20 um to 28 um. The same run then gave 0.54% to 0.68% on the four lines (0.62% pooled), 0.49% common to all four, and 0.51% and 0.54% on the ITAIL and IOFS ratios to I0. The longer slaves raise the gate time constant of every line to about 70 us, still inside the 100 us allowed.
