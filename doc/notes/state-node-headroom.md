# Headroom of the state capacitor node

The first integrator half put the 10 pF capacitor on the source node between the charge device and a level-shift diode. That node settles within 30 mV of VDD, so the 2 I0 source feeding it was in triode and the unit loss was undefined. The capacitor now sits on the gate of the state copies (GU, GL), the loss current I0 + IQ is sourced into that gate, and the charge current I0 p/x is drawn from it by MB. The copies on the state node add their gate capacitance to the 10 pF instead of a separate follower delay.
