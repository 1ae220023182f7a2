# Operating point of the whole channel

With the rebuilt integrators, the sinking bias lines and the sinking IQ copies joined in one netlist, Newton iteration, gmin stepping and source stepping all fail for the whole channel at tt. The transient fallback (`optran`) then decides what the .ac and .noise benches see. The figure op_error_pct compares the charge current of the third biquad's first upper state with its loss current, which are equal only at a true operating point.

## Ring at rest
The first fallback runs never settled, because the channel rang at rest. A transient at tt with no input, CLAMP held until 4 ms and then released, gave every integrator its designed bias (I0 = 1.01 nA, IQ/2 = 0.127 nA a side), yet the first state of the bandpass biquad swung by a steady 3.2 mV peak to peak near 1 kHz, IOUT by about 650 nA, and the AGC then held a limit cycle. The quiescent power read 21.5 uW. The cause was the coupling of each biquad's upper output copy to the next biquad's INA pin, and the fix is a cascode on each of those outputs (doc/notes/interstage-feedback.md). After the fix the idle transient rings down with Q near 9, and the quiescent power reads 12.9 uW, still above its limit, for reasons not yet found.

## Fallback length
After the fix, scratch copies of the ac_qmax deck at tt that differ only in the fallback transient read:

| Fallback transient | op_error_pct |
|---|---|
| 1 us steps to 2 ms (the bench as committed) | 90.2 |
| 1 us steps to 8 ms | 127 |
| 1 us steps to 12 ms | 87.1 |
| 1 us steps to 20 ms | 22.0 |
| 1 us steps to 30 ms | 7.07 |
| 1 us steps to 40 ms (about 9 minutes) | 5.42 |
| 2 us or 10 us steps to 10 to 20 ms | 'timestep too small' at the fixture's servo node |
| 200 us steps to 600 ms (before the fix) | stops at its first step |

The error falls with a time constant of about 9 ms between 20 and 30 ms but only from 7.07% to 5.42% between 30 and 40 ms, so a slower mode remains. The fixture's 10 ms servo and the envelope filter are candidates that were not run apart. No fallback length tried gives a point within 2%, and a longer one would exceed the 8 minutes that a deck may take.

## Sweeps only from a solution
ac_qmax and noise_qmax run their sweeps only when op_error_pct is below 2%. On any other point they write no raw file, their post fails, and every row that they feed reads "not measured" instead of a figure from a point that is not a solution. Before this change ac_qmax printed a centre frequency of 983 Hz from a 2 ms point that was 90% off.

## Attempts
These runs are at tt on commit 5edb683.

1. ac_qmax at tt as committed (2 ms fallback transient): op_error_pct 90.2, so no sweep is made and every row that it feeds reads "not measured".
2. The same deck with a plain `op` and ngspice's default settings: dynamic gmin, true gmin and source stepping fail, and the transient operating point then stops with "timestep too small" at the servo node. Every node voltage of the failed solution is NaN, and just before it the kit's resistor model warns that the reference resistor of the bias core sees a voltage beyond its range. So Newton does not merely stall but diverges, and the servo node is where the divergence ends rather than its cause.
3. The longer fallback transients of the table above: no length up to 40 ms reaches 2%.

The next runs are a fixed return near the input pin's rest voltage in place of the servo with a plain `op`, then the channel without the AGC loop, then the bias core and the header alone, to find the first block that diverges.
