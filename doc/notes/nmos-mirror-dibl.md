# nMOS mirror in the PTAT reference

The first reference loop used a plain nMOS mirror (M3, M4) under the pMOS pair. In weak inversion the long-channel sg13_lv_nmos changes its current by about 30% between 0.2 V and 1.2 V of drain voltage, even at L = 32 um. M3 sat near 1 V and M4 near 0.15 V, so M1 carried 12% to 25% more than M2 and the loop settled at an n VT ln K that moved with the corner.

The fix is a cascode with a replica diode. M5 cascodes M3 and M6 is stacked on M4 with the same size, so N3 follows NBIAS to within a few millivolts. If you resize M5, resize M6 and the bank's M18 with it.

A later attempt fed the bank through an nMOS copy of half the size of M4 made with twice the length (L = 160 um against 80 um). Its ratio to M4 moved by +9% at ss_cold and -2.5% at ff_hot, because the threshold of these devices still depends on length at such sizes. The bank sink M19 is therefore an exact copy of M4.
