# Inversion level of the translinear devices

With W/L 40 (W = 20 um, L = 0.5 um) the translinear pMOS reached moderate inversion near 1 uA, where the slope factor rises from 1.2 to 1.4. The lowpass biquad's gain at the centre frequency then grew from 1.02 at 10 nA to 1.32 at 1 uA, the states of the fourth biquad reached 4.8 uA and the signal path's THD at the 1 uA tone was 19%. At W/L 120 (W = 60 um in 30 fingers) the THD fell to 6.1%. Shrinking the two signal nMOS mirrors to W/L 4 removed most of the remaining second harmonic, and the THD is now 2.4% at tt. Going to W/L 240 made the second harmonic worse, so W/L 120 was kept.
