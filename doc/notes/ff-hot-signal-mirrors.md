# Bias and signal mirrors at ff_hot

At ff_hot (1.32 V, 70 C) the lv nMOS bias diodes first sat at about 13 mV per device, so the bias copies ran far from their diodes and the biquad's centre frequency doubled to 2255 Hz. Narrowing the bias diodes to W/L 1/80 (1/160 for the IQ and IZ lines) brought it back to about 1150 Hz. The W/L 16 nMOS mirrors that carry INB and the splitter's upper output still conducted tens of nanoamps at zero gate voltage, so the states idled near 100 nA and the clamped ring grew. With these mirrors at W/L 4 the biquad testbench now settles in a latched state instead (input pin at 1.28 V, one state half between 1.5 uA and 2.3 uA). This is open. A fix needs signal mirrors that leak far less than 1 nA at ff_hot and still carry 2 uA within 0.5 V at ss_cold.
