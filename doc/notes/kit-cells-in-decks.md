# Kit standard cells in bench decks

You can instantiate a kit standard cell in a deck by its name alone, for example `xclock clock clock_in vddd 0 sg13g2_buf_1` (pins X A VDD VSS). signoff finds the cell in the kit's sg13g2_stdcell SPICE and writes its subcircuit into the run's cells.spice, and the run reports it as the schematic of sg13g2_buf_1.

A deck's own `.include` of `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` is dropped from the run deck, so it neither helps nor harms. The decks in benches/ leave it out.

In seq_cosim the clock and EN pass through sg13g2_buf_1 powered from VDDD. The adc_bridge switches at half of VDDD and the dac_bridge drives 100 ps edges instead of the 1 ns default.
