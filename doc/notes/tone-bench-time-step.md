# Time step of the tone benches

With the 1 uA tone the first tone_qmin run stopped at 1.5 ms with "timestep too small" at the input pin, where the splitter's small side falls to tens of picoamps once per period. A largest step of 2 us (about 450 steps per period) carries it through at every tone level, and a 30 ms run takes about 2 minutes at tt.
