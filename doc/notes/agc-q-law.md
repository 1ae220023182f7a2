# Q law offset and Q-max at ff_hot

The first law run gave IQ/I0 = 0.49 at K = 1 instead of 0.5625. The drain of the plus device of the OTA pair went to VDD and the minus drain to the IQ master, and the drain-voltage difference unbalanced the pair. MDUMP, a copy of the IQ master diode, now loads the plus drain, and the law error at tt is below 1% of I0.

With stack devices of W/L 8/1, the nMOS pair was not fully switched at K = 0 at ff_hot, because the two diodes of the minus stack only gave about 0.14 V. Q-max came out at IQ/I0 = 0.155. Stack devices of W/L 2/1 give more voltage, and Q-max is 0.128 at ff_hot.
