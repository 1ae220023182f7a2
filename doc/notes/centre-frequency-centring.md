# Centre frequency at tt

Once the whole channel had an operating point that is a solution, ac_qmax read the centre frequency at 950 Hz at tt and 1003 Hz at ff_hot with 10 pF state capacitors, and the model bench read the biquad's w0 at 811 Hz at ss_cold, below the 822.75 Hz limit. I0 is 2.03 nA at tt and 1.68 nA at ss_cold, so the spread over the corners is the reference's and the error at tt is the capacitor's size together with the state copies' gate capacitance.

The state capacitors CU and CL are now 75.6 µm a side (8.6 pF) in place of 81.65 µm (10 pF), which scales w0 by 1.155.

| Run | Centre frequency |
|---|---|
| `signoff sim signoff/channel.toml ac_qmax --corner tt --samples 0`, 8.6 pF | 1097.8 Hz (q_spread_pct 9.4, op_error_pct 1.48) |
| the same at ff_hot | 1159.3 Hz (q_spread_pct 13.3) |
| the same at ss_cold | no value: the 25 ms transient that gives the operating point stopped with "timestep too small" at the input servo |

The ss_cold point scales to about 937 Hz from the 10 pF runs. Its run fails as long as the whole channel rings with a growing amplitude at ss_cold (doc/notes/channel-operating-point.md), so the row stays open there.
