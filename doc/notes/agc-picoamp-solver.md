# Solver tolerances on the envelope capacitor

With the ngspice defaults (abstol 1 pA, gmin 1 pS), the currents around the envelope capacitor were wrong by several picoamps. At ff_hot MLOG_REF carried 32.5 pA in a long transient while the ladder delivered 27.4 pA, and the clamp stack of three 0.15/10 pMOS devices read 0.1 pA off-current although it passes 1.1 pA on its own. The AGC testbenches now set abstol and gmin to 1e-14. With 1e-15 for both, agc_clamp failed its operating point and stopped with "timestep too small" at tt.

At 1.1 pA the clamp stack was 4% of the 27 pA charging current at ff_hot, so its devices are now 40 um long. The stack then passes 0.38 pA there.

agc_clamp first averaged the device currents from 10 to 20 ms. With a 50 ms envelope time constant the capacitor was still settling from the operating point, and its current read as 5% of net leakage. The testbench now holds the rest state for 300 ms and averages the last 50 ms.
