# Gate tunnelling in the bias core and the interface

The PSP models of the thin-oxide devices include gate tunnelling. At ff_hot a pMOS with 1 V between gate and drain passes about 1.7 pA per micron of width from the gate into the drain.

In the reference this current flowed from PBIAS into the drain of the wide pair M2, so M1 carried up to 10% more than M2 at ff_hot and I0 rose with it. Three changes bring it down. The pair now uses L = 5 um, so it is four times narrower for the same W/L. The diode-connected pMOS M7 lifts the drain of M2 by about 0.4 V. The PBIAS pull-up M8 is a minimum-width device. The bank slaves still add about 2% to every line at ff_hot through their own gate current.

In power-down the header is off, VDDI falls to a few millivolts and ENB_A sits at VDDA. The 5 um2 gate of the NCAS pull-down then drew 26 nA from VDDA at ff_hot. Every switch gate that ENB_A drives in the bias core is now of minimum size, and the VDDA current in power-down fell to 2 nA.

Note that CLAMP_A and MUTE_A are also held at VDDA in power-down, because the sequencer clamps and mutes while EN is low. Any large gate on those nets in the envelope detector or the output stage leaks from VDDA in the same way, so keep those switch gates small.
