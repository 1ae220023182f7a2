# pMOS finger width

At the same bias, a 304 um wide sg13_lv_pmos drawn as one finger carried less than 1% of the current that 16 um fingers give per micron, and in eight fingers of 38 um it carried about a fifth. The model's current per micron is nearly constant for fingers up to about 16 um and falls off beyond that. Keep every finger at 8 um or less.

Finger width also moves the current per micron by a few percent between 1 um and 8 um. With the bank master in 8.1 um fingers and the I0 slaves in 3.9 um fingers, the I0 ratio changed by 2.4% between ss_cold and ff_hot. The master now uses the same finger width as the I0 slaves (5.4 um). ITAIL and IOFS use single fingers of 4.7 um and 6.2 um, which keeps their ratios within 0.7% of 7/16 and 9/16.
