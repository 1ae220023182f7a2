# Time step of the tone benches

With the 1 uA tone the first tone_qmin run stopped at 1.5 ms with "timestep too small" at the input pin, where the splitter's small side falls to tens of picoamps once per period. A largest step of 2 us (about 450 steps per period) carries it through at every tone level, and a 30 ms run takes about 2 minutes at tt.

tone_qmax had steps of up to 5 us. Once the product loss of the integrators (doc/notes/state-common-mode.md) kept the gain at Q-max, its 30 nA tone stopped at 10.87 ms at tt with "timestep too small", ngspice naming the Norton servo's sense node, which follows the input pin. A scratch copy of that run with steps of up to 2 us passed 14 ms, so tone_qmax now takes 2 us steps as well. The same copy with 5 us steps and `rshunt=1e15` stopped at 9.04 ms.
