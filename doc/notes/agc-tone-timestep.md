# Time step in the envelope testbench

agc_env stopped with "timestep too small" at node IBE during the 400 nA tone, at tt and at ff_hot, when the maximum step was 20 us. With a 5 us or 10 us maximum step the same tone runs to the end, so the deck uses 10 us. The cause is numerical, not a failing circuit.
