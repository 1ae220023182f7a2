# Output conductance of lv nMOS copies

In weak inversion the sg13_lv_nmos current rises by 25% to 40% when its drain moves from 0.15 V to 0.9 V, even at L = 40 um, while sg13_lv_pmos moves by 2% to 4%. The first filter cut used plain nMOS mirrors for the bias lines and the INB subtraction, and the integrators came out with 20% of unwanted loss and a biquad Q of 2.3 instead of 8. Every nMOS copy whose accuracy matters is now a cascoded pair whose bottom device sees the same drain voltage as the diode at the pin. The splitter's bias-stack sink is the only uncascoded copy, because its error only scales the splitter product.
