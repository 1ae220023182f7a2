# Mismatch of the loss cancellation

Six fixed-seed samples of the biquad testbench at tt give Q-max from 6.8 to 22 (nominal 8.2) and Q-min from 1.03 to 1.35, and the clamped ring of one sample grows. The spread of the damping is about 0.04 against the 0.0125 that keeps Q-max within 10%. The damping error follows the ratios MU to MX (W/L 120 pMOS of 30 um2), MD to MB (40 um2), the I0 sink against the I0 + IQ source, and the two nMOS mirrors inside the loop (4 um2 each, entering at half weight). A 1% budget needs several times the area on each pair, and larger devices on the follower nodes (XG, XUG) and on QU, QL add node delay, so this is open.
