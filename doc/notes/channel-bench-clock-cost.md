# Run time of the clocked channel bench

Every edge of the sequencer clock comes through a kit buffer with an edge of a few tens of picoseconds, and ngspice then solves the whole channel at picosecond steps and grows the step back to 10 us. This costs about 150 time points an edge, or 49 s of run time for each millisecond of the 31 ms count at tt, with the second-order method. Backward Euler needed four times as many points, and a 1 pF load on the clock made the edges slower but the run longer. The channel bench therefore takes about 30 minutes on one core, beyond the 8 minutes that a deck is allowed, and stands in the pending list for its run time.
