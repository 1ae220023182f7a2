# Centre frequency at tt

Once the whole channel had an operating point that is a solution, ac_qmax read the centre frequency at 950 Hz at tt and 1003 Hz at ff_hot with 10 pF state capacitors, and at ss_cold 810.8 Hz from its second 45 ms transient, below the 822.75 Hz limit. I0 is 2.03 nA at tt and 1.68 nA at ss_cold, so the spread over the corners is the reference's, and the low figure at tt comes from the capacitor's size together with the state copies' gate capacitance.

## Attempt 1: 8.6 pF state capacitors
CU and CL were drawn 75.6 µm a side (8.6 pF) in place of 81.65 µm (10 pF), which scales w0 by 1.155. A whole CI run in a clean clone on commit 5feff67 read:

| Row | Result with 8.6 pF |
|---|---|
| centre_frequency | 1097.8 Hz at tt, 1159.3 Hz at ff_hot; at ss_cold the 25 ms transient for the operating point stopped with "timestep too small" |
| model_centre_frequency | 1101.1 Hz at tt (the model's biquad w0 at ss_cold read 940 Hz) |
| biquad_q_spread | 9.4% at tt (met), 13.3% at ff_hot |
| filter_q_min | 1.257 at ss_cold against at most 1.25, a row met with 10 pF |

The smaller capacitor raises w0 against the fixed parasitic poles of the level-shift and copy nodes, and the extra phase lifts the biquad's Q at Q-min. Because filter_q_min was met before, the change was taken back, and the state capacitors are 10 pF again.

## Next
A centring that leaves Q-min alone needs I0 raised rather than C lowered, for example a bank ratio in the drawn mirror bank, whose layout and LVS then change with it. That has not been tried.
