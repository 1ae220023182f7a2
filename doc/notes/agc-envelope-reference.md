# Envelope lowpass reference branch

The envelope lowpass needs a 17 pA reference current I_ref drawn from the capacitor node. Four problems were met on the way to the present branch.

A version that lifted the output gate with a source follower instead of a diode had an unbalanced translinear loop (three gate-source voltages against one). Its output depended on the square of the specific current and came out at 0.4 nA for a 10 nA input. The reference device must step down from the capacitor node, so it stays a diode in the loop.

With MLOG_REF as a plain diode at 30 to 90 pA, its drain-source voltage at ff_hot was about 1 VT, and the envelope gain rose to 1.5. MLOG_REF is now held in saturation by MREF_FOLLOW, which lifts its gate one VSG above its drain, with CREF (1 pF) as the dominant pole. The loop has its own testbench (agc_follower_loop) and more than 80 degrees of phase margin at every corner.

Wide devices with their gates on ref_drain and their drains at VSS put 20 pA of gate-drain tunnelling onto the node at ff_hot. MREF_FOLLOW and both cascodes are therefore 0.15 um wide.

MLOG_CHARGE and MLOG_REF first had drains at very different voltages, and DIBL gave a 1.8 times gain error at ff_hot. The matched cascodes MCHARGE_CASC and MREF_CASC now give both the same drain voltage. From 50 nA up the DC gain is within 3% of one at every corner, and at the 10 nA floor it is 14% high at ff_hot.

A pA-level nMOS sink cannot follow its master at ff_hot, where even a 0.15/500 device conducts tens of pA at VGS = 0. I_ref is therefore about 17 pA at tt and ss_cold but about 85 pA at ff_hot, so the envelope time constant is about 5 times shorter there. Raising the sink sources on a pMOS diode (body effect) halved the ff_hot current but left the two sinks 2.4% apart there, and a 2000 um channel lost most of its current to gate leakage at tt. Both were dropped. The envelope gain stays right at ff_hot, because the push into the capacitor is derived from the same nMOS master.
