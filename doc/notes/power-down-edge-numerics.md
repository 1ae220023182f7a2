# Transients out of power-down

The first wake_enable and idle runs stopped a few hundred nanoseconds after a breakpoint of the control sources (the EN edge, the clamp and mute release) with "timestep too small" at the input pin, before any device had switched. The default gear method of order two could not restart from the power-down state, in which the internal supply floats near 20 mV and the input pin sits on a junction at 0.1 V. Tighter truncation, charge and current tolerances, gmin, rshunt and a slower EN edge did not help.

Backward Euler (`.option maxord=1`) carries the wake benches through the edge, and their figures are bias settling times, which its numerical damping does not disturb. The tone, ring and channel benches keep the second-order method, because backward Euler would damp a Q of 8 and slow the run four times. The idle bench starts in the released state, enabled, unclamped and unmuted, so it has no edge at all.

At ss_cold backward Euler does not help either, so bias_settle_enable has no value there. Holding the Norton return weakly towards 0.5 V, so that the input pin is not left floating in power-down, made the operating point itself fail, and was taken out.
