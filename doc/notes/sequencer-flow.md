# Sequencer through the stock flow

The wake sequencer is placed and routed by `make flow` (flow/run.sh), which runs the stock ORFS flow on the ihp-sg13g2 platform from synthesis with read_slang to the final GDS (6_final.gds). flow/fill.py then fills the block into 6_final_filled.gds, and the platform's maximal KLayout deck checks that file. The `flow` bench times 6_final.odb with 6_final.spef at each Liberty corner alone with a 5% derate and counts the router's violations, the antenna nets left after repair and every item of the deck in flow.violations. The flow's own `make lvs` fails as installed, so it is not run.

The first floorplan had a 45 um wide core, and the platform's power grid stopped with PDN-0185 because its TopMetal1 straps (2.2 um on a 75.6 um pitch, 13.6 um offset) did not fit. The core is now 100.8 um by 98.3 um. That is far more than the 64 cells need, but it keeps the stock grid.

## Fill and density

Without fill, the platform's deck reports 15 items on the block, one for each global density rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d). For a block smaller than the deck's 800 um window, the window rules measure the die, so every rule applies to the block as it stands. The stock ORFS fill adds no Activ or GatPoly fill, and its metal fill (USE_FILL = 1, tried once by hand) cleared only the two TopMetal rules.

The PDK's own filler (the filler.py script with its ActGatP, Metal and TopMetal macros) fills only inside the hole of an EdgeSeal ring, which a block does not have. It was run once by hand with a temporary EdgeSeal ring around the die, removed again before the DRC. The minimal deck then still reported 7 items (AFil.g/g1, M1.j/k to M5.j/k and M1Fil.h/k). In batch mode the Metal macro keeps its fixed spacing of 1.5 um to 2 um, because only its dialog can change it, and the routing cuts the free metal area into strips too narrow for its 3.5 um to 4 um squares. It filled only 26% to 34% of the free area on Metal2 to Metal5. A different core or die size was not tried, because the flow's own fill below meets every rule with the present floorplan.

The flow therefore fills with its own script. It keeps the PDK filler's keep-out distances and uses denser patterns, and each polygon of the fill area gets its own grid origin. The patterns are listed below.

| Layers | Pattern |
|---|---|
| Activ, GatPoly | 3.8 um Activ square crossed by a 4.2 um by 1.4 um GatPoly stripe, on a 5.05 um by 4.3 um pitch, then 2 um Activ squares on a 2.5 um pitch |
| Metal1 to Metal5 | 3 um squares on a 4 um pitch, then 1 um squares on a 1.5 um pitch, 0.42 um apart |
| TopMetal1, TopMetal2 | 5 um by 10 um, on an 8.05 um by 13.05 um pitch (the PDK filler's pattern) |

The densities over the die are given below. The drawn and flow figures are printed by `signoff sim signoff/channel.toml flow --corner tt --samples 0` on this branch. The PDK filler's figures come from the hand run described above.

| Layer | Drawn | PDK filler | Flow fill | Deck range |
|---|---|---|---|---|
| Activ | 13.1% | 31.0% | 40.6% | 35% to 55% |
| GatPoly | 11.9% | 22.8% | 22.5% | at least 15% |
| Metal1 | 10.3% | 22.2% | 43.6% | 35% to 60% |
| Metal2 | 1.7% | 33.0% | 47.5% | 35% to 60% |
| Metal3 | 1.2% | 25.7% | 48.6% | 35% to 60% |
| Metal4 | 0.5% | 31.1% | 51.8% | 35% to 60% |
| Metal5 | 1.1% | 30.5% | 52.0% | 35% to 60% |
| TopMetal1 | 18.1% | 31.5% | 45.0% | 25% to 70% |
| TopMetal2 | 18.4% | 31.4% | 37.6% | 25% to 70% |

The platform's flow runs the minimal deck (4 s here), which has none of the filler rules (AFil.a to GFil.j, M1Fil.a1 to M5Fil.d, TM1Fil.a to TM2Fil.d). The flow runs the maximal deck instead (53 s), with its density, filler, latch-up, off-grid and recommended rules all at their defaults. In the same signoff sim run it reported 0 items on the filled block, the router 0 violations and the antenna check 0 nets, so flow.violations is 0. The whole bench took about 2 minutes.

tests/test_flow_fill.py fills a small made-up block and checks the fill's widths, spacings, keep-outs and dummy-gate end caps, so that a change to the patterns is caught without a flow run.

The fill reaches the die edge. If the block is placed next to other layout, the chip's own fill and density check must be run again over the whole chip.