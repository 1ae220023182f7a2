# Envelope lowpass reference branch

The envelope lowpass needs a reference current I_ref of about 25 pA drawn from the capacitor node, and twice that pushed into it. Seven problems were met on the way to the present branch.

A version that lifted the output gate with a source follower instead of a diode had an unbalanced translinear loop (three gate-source voltages against one). Its output depended on the square of the specific current and came out at 0.4 nA for a 10 nA input. The reference device must step down from the capacitor node, so it stays a diode in the loop.

With MLOG_REF as a plain diode at 30 to 90 pA, its drain-source voltage at ff_hot was about 1 VT, and the envelope gain rose to 1.5. MLOG_REF is now held in saturation by MREF_FOLLOW, which lifts its gate one VSG above its drain, with CREF (1 pF) as the dominant pole. The loop has its own testbench (agc_follower_loop) and more than 80 degrees of phase margin at every corner.

Wide devices with their gates on ref_drain and their drains at VSS put 20 pA of gate-drain tunnelling onto the node at ff_hot. MREF_FOLLOW and both cascodes are therefore 0.15 um wide.

MLOG_CHARGE and MLOG_REF first had drains at very different voltages, and DIBL gave a 1.8 times gain error at ff_hot. The matched cascodes MCHARGE_CASC and MREF_CASC now give both the same drain voltage.

The first sinks were copies of a diode-connected 0.15/500 nMOS fed with 17 pA. At ff_hot that device conducts about 50 pA at VGS = 0, so the diode cannot represent a smaller current, and I_ref was 85 pA there against 17 pA at tt. The envelope time constant was five times shorter at ff_hot. Raising the sink sources on a pMOS diode only halved the error, and a 2000 um channel lost most of its current to gate leakage at tt.

The sinks now come from an R-2R ladder of 0.15/50 nMOS units with all gates on ILPF. In weak inversion such a ladder divides by its geometry whatever the threshold, so the 1/128 and 1/256 taps give 2 I_ref and I_ref within about 12% over the corners. Two traps were found on the way. Taps tied back to the ILPF diode must stay saturated against the ladder nodes behind them, which holds only for the first two taps (the rest go to VDD). Longer units lose current to gate tunnelling in the last stages, where the channel carries inversion charge for about 150 pA but passes 25 pA. With 0.15/200 units the push-to-reference ratio fell to 1.71 at ff_hot, and with 0.15/50 it is 1.94.

With 0.15/0.5 cascodes, the envelope at ff_hot waited 13 to 19 ms after the clamp was released before it rose. Near VDD the capacitor can only discharge through MCHARGE_CASC, whose gate sits on ref_drain about 0.15 V below the capacitor at ff_hot, so MLOG_CHARGE was held to a few hundred picoamps. Both cascodes are now 0.15/0.13, which cuts the delay to 4 to 6 ms and leaves the settled envelope within 0.2%. Lowering ref_drain instead would take the headroom that MREF_SINK needs at ss_cold, where ref_drain is only 67 mV above the ladder node at a 300 nA envelope.
