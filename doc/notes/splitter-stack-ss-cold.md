# Splitter bias stack at ss_cold

At ss_cold (1.08 V, 0 C) the splitter's bias stack (two W/L 40 pMOS, one W/L 1/4 follower and a cascoded nMOS sink) did not fit, so the stack starved, the splitter product fell by orders of magnitude and every state idled at about 50 pA. The follower is now W/L 2 (about 0.24 V at 5 nA at tt) and the stack sink is a plain nMOS copy. Both stack diodes are also regulated by their own follower, because at low gate voltages their drain-source voltage fell below 4 VT. The biquad testbench now gives Q-max 6.5 at ss_cold against 8.2 at tt.
