# Diode-connected lv devices at nanoamps

A diode-connected sg13_lv_pmos of W/L 40 sits at a source-gate voltage of only 0.14 V at 5 nA and 10 mV at 25 pA at tt, so its drain-source voltage is below 4 VT over most of the splitter's range. The splitter and input diodes therefore lost the exponential law at the small side of a large tone. The fix is a regulated diode: the input current flows into the drain (IN, XU) and a W/L 2 pMOS follower drives the gate (XG, XUG) about 0.24 V above the drain. The bias stack that sets the splitter product carries the same follower device, so the shift cancels in the translinear loop.
