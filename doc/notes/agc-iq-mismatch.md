# Q-max over mismatch

The first mismatch run of agc_law (eight samples at tt) gave IQ/I0 at zero envelope from 0.118 to 0.146, so two samples missed the 0.11 to 0.14 rows, and the eight IQ copies differed from IQ_1 by up to 18.7%. The IQ master and its copies were 0.15/10 pMOS units. A device with m=9 or m=2 takes one mismatch draw, so each line carried the 1.8 mV threshold spread of a single 1.5 um2 gate. The IOFS mirror (0.15/100 nMOS) added 4% on its own.

The IQ master, its copies and MDUMP now use 0.45/30 units and the IOFS diode and copy 0.3/200, with the same W/L as before. The same run then gives 0.121 to 0.130 and a largest copy difference of 5.7%.

The push mirror of the envelope lowpass was first enlarged to 0.6/80 for the same reason. Its 96 um2 of gate on the 52 pA push node drew enough tunnelling current to raise the envelope gain by 3% at tt and 5% at ff_hot, so it is 0.3/40.
