# Mismatch of the loss cancellation

The damping of a biquad is what remains after a copy of each state cancels its unit loss, so every ratio in the loop enters the damping at roughly full weight and a 1% error moves the damping by about 0.01. Eight fixed-seed samples of the biquad testbench at tt give Q-max 3.36, 3.83, 3.41, 4.98, 8.22, 57, 3.97 and 13.1 (nominal 8.18). The damping therefore spreads from 0.018 to 0.30 against the 0.0125 that keeps Q-max within 10%, and the ring of the sample at 57 grows.

The ratios in the loop are MU to MX (W/L 120 pMOS of 30 um2), MD to MB (40 um2), the I0 sink against the I0 + IQ source, and the two nMOS mirrors (4 um2 each). The upper half's charge current passes the NRK to NRC mirror at full weight, and the INB subtraction enters at half weight. With both nMOS mirrors at W/L 4 and 100 um2 (20 um by 5 um), the same eight samples gave Q-max from 2.8 to 4.5 around a nominal 3.65, so these mirrors are the largest single term, but the damping still spread by about 0.13. The larger gates also add node lag and move the nominal damping, so this was not kept. Meeting the budget needs fewer ratios inside the cancellation loop, or pMOS copies of about 43 um2 on every ratio that remains, with the node lag budgeted at the same time.
