# Sequencer through the stock flow

The wake sequencer is placed and routed by `make flow` (flow/run.sh), which runs the stock ORFS flow on the ihp-sg13g2 platform from synthesis with read_slang to the final GDS, then the platform's KLayout DRC. The `flow` bench then times 6_final.odb with 6_final.spef at each Liberty corner alone with a 5% derate. The flow's own `make lvs` fails as installed, so it is not run.

The first floorplan had a 45 um wide core, and the platform's power grid stopped with PDN-0185 because its TopMetal1 straps (2.2 um on a 75.6 um pitch, 13.6 um offset) did not fit. The core is now 100.8 um by 98.3 um. That is far more than the 64 cells need, but it keeps the stock grid.

In `signoff sim signoff/channel.toml flow` on this commit, the platform's DRC deck reported 15 items on the block, one for each global density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). These rules hold for a whole chip, and the deck runs them only under its densityRules switch. The stock fill adds no Activ or GatPoly fill, and its metal fill (USE_FILL = 1, tried once by hand) cleared only the two TopMetal rules. The bench therefore counts the deck's other rules in flow.violations and prints the density items apart as flow.density_violations, so that they stay visible.
