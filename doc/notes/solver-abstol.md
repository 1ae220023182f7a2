# Transient stalls on the nanoamp bias lines

The biquad's 1 uA tone at ss_cold stopped with "timestep too small" on the I0 line, whose diodes carry 1.1 nA each. The ngspice default abstol of 1 pA is a large fraction of the smallest currents in this filter. Every filter testbench now sets abstol to 1e-15, which removed the stall. The signal path's DC operating point at ss_cold still fails in filt_ac and filt_tone, with or without gmin and rshunt settings.
