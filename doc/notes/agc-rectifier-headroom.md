# Rectifier input headroom

With all five rectifier devices at W/L 20/1, a positive IENV of 200 nA raised the input node to 60 mV below VDD at tt and 60 mV above VDD at ff_hot. The output stage cannot push current into such a node. The upper half carries I_BE^2/IENV, so its VSG, which is the headroom, shrinks as the input grows.

A follower rail below VDD fixed tt and ff_hot but left no room at ss_cold, where the rail drop, the upper VSG and the lowpass input diodes took more than the 1.08 V supply at -160 nA.

The present cell makes MUPPER and MCOPY narrow and long (0.5/10) and MLOWER wide (20/1), and builds the reference stack from one device of each geometry, so I_U I_L = I_BE^2 holds by construction. At 250 nA the input node stays 0.11 V (ff_hot), 0.21 V (tt) and 0.29 V (ss_cold) below VDD, and 0.37 V or more above VSS. The ff_hot margin is small, so the output stage must push with no more than about 0.1 V across its source.
