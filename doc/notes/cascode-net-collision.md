# Shorted cascode in the upper input mirror

The cascoded mirror that carries the splitter's upper output into the upper half's diode had its middle node named YM, the same as its input, so the cascode device was shorted and the copy ran with its bottom device in triode. The upper half then reached only 60% of the lower half's peak, the biquad showed a DC shift proportional to the tone amplitude, and the loss cancellation had been trimmed 15% high to hide it. The middle node is now RM, and the cancellation copy no longer needs that 15% trim.
