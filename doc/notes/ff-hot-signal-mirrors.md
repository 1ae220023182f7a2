# Bias and signal mirrors at ff_hot

At ff_hot (1.32 V, 70 C) the lv nMOS bias diodes first sat at about 13 mV per device, so the bias copies ran far from their diodes and the biquad's centre frequency doubled to 2255 Hz. Narrowing the bias diodes to W/L 1/80 (1/160 for the IQ and IZ lines) brought it back to about 1150 Hz. The W/L 16 nMOS mirrors that carry INB and the splitter's upper output still conducted tens of nanoamps at zero gate voltage, so the states idled near 100 nA and the clamped ring grew. With these mirrors at W/L 4 the biquad testbench settles in a latched state instead, with the input pin at 1.28 V.

In that state the first integrator's upper input mirror has its diode pair (NRK, NRD) at 20 mV and its bottom device at 10 mV, while the copy's bottom device NRC sits at 44 mV, because a cascode cannot work at these levels. The mirror then copies 15 nA for the 4.9 nA in ML, about three times too much, so the upper half's loop gain exceeds the loss and the states run away. The INB diode carries 60 nA at only 56 mV for the same reason. A fix needs signal mirrors whose diodes stay above 4 VT at ff_hot with a few nanoamps and still carry 2 uA within 0.5 V at ss_cold, or an upper path that needs no nMOS mirror. This is open.
