# Bias core

The bias core is a PTAT current reference (`ptat_ref`) and a mirror bank (`bias_mirrors`) that sinks every nanoamp bias line of the channel. Both cells are drawn by `layout/bias_core.py` from the kit's PCells, and every channel bench simulates them as extracted by Magic.

## Reference

The reference is a ΔV_GS loop. M1 is a pMOS diode from VDD, and M2A to M2D are four copies of it whose sources meet at RTOP, one rppd (R1, about 1.07 MΩ at tt) below VDD. An nMOS mirror (M4 diode, M3 copy, cascoded by M6 and M5) forces equal currents in both branches, so R1 carries n VT ln 4, about 41 nA at tt. The pair is sg13_lv_pmos with its bulk on its source, like the filter's exponential devices, in five 8 µm fingers at L = 5 µm. Its slope factor is 0.971, 0.990 and 0.954 times the filter device's at tt, ss_cold and ff_hot, so w0 = ln K/(R C) carries that ratio. The filter's own short finger would cancel it but spread I0 by about 5% over mismatch (see the note on the reference pair).

M8 and M9 hold the reference off while EN_A is low. The injector M13 and M14 pushes current into NCAS until the running flag OK_A rises. The flag compares M10, a quarter of M1, with M11, a tenth of M4, on the 150 fF capacitor C1.

## Mirror bank

The bank has its own master branch. M1 copies the reference diode (about 41 nA) into the cascode diode M2 and the master diode M3, 40 fingers of 0.3/190 µm. Every line is a cascoded nMOS sink. Its slave fingers have the master's geometry and share its gate NBANK, and each slave finger has its own 0.3/20 µm cascode on NCASB. Because every finger is the same, the ratios do not depend on narrow-channel effects.

| Line | Slave | Cascode | Current at tt (nA) |
|---|---|---|---|
| I0_1 to I0_4 | 2 fingers | one per finger | 2.03 |
| IZ | 5 fingers in series | 1 finger | 0.194 |
| ITAIL, IOFS | 2 fingers, split 7:9 | 7 and 9 fingers on one source | 0.897, 1.151 |
| IB_0 to IB_4, IBE, ILPF, I0C, ITH | 5 fingers | one per finger | 5.08 |

The currents are from `bias_dc` at tt on the extracted cells, each line into a pMOS 2/32 consumer diode. The lines scale by 0.83 at ss_cold and 1.27 at ff_hot. Each line holds within 0.32% with its pin anywhere from VDD - 0.6 V to VDD - 0.15 V. Over 16 mismatch samples at tt, I0_1 spreads from 1.98 to 2.08 nA (σ/mean 1.6%). The inner nodes Z1 to Z4 of the IZ stack each carry a 2 × 2 µm MIM to VSS, because ngspice cannot start the stack without some capacitance there. M4 pulls NCASB to VSS while ENB_A is high, which cuts every line.

## Ports

| Cell | Port | Direction | Notes |
|---|---|---|---|
| ptat_ref | VDD, VSS | supply | |
| ptat_ref | EN_A, ENB_A | input | High EN_A runs the reference |
| ptat_ref | OK_A | output | Running flag |
| ptat_ref | PBIAS | output | Gate of the pair, to the bank's M1 |
| bias_mirrors | VDD, VSS | supply | |
| bias_mirrors | ENB_A, PBIAS | input | |
| bias_mirrors | I0_1 ... IOFS | output | Sinks, pin between VDD - 0.6 V and VDD - 0.15 V |

The level above, `bias_core` in `spice/bias_core.spice`, keeps the port list that the channel uses.

## Layout

`ptat_ref` (183 × 320 µm) is one column of devices. Each device has its source bar above it, its drain bar below it and its gate contact at its left end, and every terminal reaches its net's Metal2 track on the right through Metal3. The long nMOS mirror is at the bottom, with M3 and M4 interleaved as M4 M3 M3 M4, then the small nMOS, the pMOS devices each in its own n-well with ties on both sides, R1 and C1 at the top. A substrate tie runs along the left edge of the nMOS part, and a tie row leaves it across the column below the mirror and above each nMOS device of 80 µm or longer, so that no part of their N+ Activ lies more than 20 µm from a tie (the kit's rule LU.b).

`bias_mirrors` (242 × 139 µm) is one stack of 102 horizontal strips at a pitch of 1 µm, slaves on the left (L = 190 µm) and cascodes on the right (L = 20 µm), with a poly spine down the middle of each part for NBANK and NCASB. Sources land on the substrate tie at the left edge. Slave drains go straight to their own cascode, except the master, whose drains go to the NBANK bus, and the tail slave, whose drains go to a bus that feeds its 16 cascodes. The cascode drains land on 16 Metal2 line buses at the right, which end at the top edge with the port labels. The master branch and the power-down switch are drawn above the stack. Six substrate tie rows run across the stack between the ties at the left and right edges: below it, above it (where the row also ties the master branch), after the third round of IB slaves, below the matched array and on both sides of the IZ stack, each in a gap widened by 1.4 µm. Their Activ breaks under each poly spine, and their Metal1 runs over it. No part of a strip then lies more than 20 µm from a tie (LU.b).

The bottom 45 strips are the IB slaves, five rounds of the nine lines in alternating order. The 55 strips above them are the matched array, mirror-symmetric about the IZ stack at its centre:

    dummy | IB x 45 | M x 10, I0_1, I0_2, I0_3, I0_4, T, M x 10 | Z x 5 | M x 10, T, I0_4, I0_3, I0_2, I0_1, M x 10 | dummy

M is a master finger and T a finger of the tail slave. Every I0 line, the tail slave and the master have their centroid at the array's centre. The dummies have gate, source and drain on VSS.

![Bias core layout](../../layout/bias_core.png)

## Rebuilding

`make` draws both cells into `build/gds/` (KLayout's `-zz` mode, with `KLAYOUT_PATH` on the kit's klayout folder) after netlisting the schematics. `make layout-picture` redraws `layout/bias_core.png`. `signoff run signoff/bias_core.toml` checks DRC, LVS and extraction of both cells, simulates `bias_dc` on them at tt, ss_cold and ff_hot, and plants the missing-via fault (`tests/faults/bank_missing_via.patch`), which LVS catches.

The kit's LU.b rule judges a whole N+ Activ polygon, which passes when any part of it comes near a tie, so a 190 µm strip tied at one end passes it. `make latchup` (`tools/latchup.py`, run in `make test` through `tests/test_latchup.py`) judges every part of N+ Activ outside NWell instead, against contacted pSD ties sized by an octagon that stays within 20 µm. It prints each part left over and fails on any.

Whenever `ptat_ref.sch` or `bias_mirrors.sch` changes, the script must change with it, and `signoff extract signoff/bias_core.toml` shows in seconds whether the two still match. LVS merges parallel fingers, so a schematic device of n fingers may be drawn as n strips, but it does not merge series pairs, so every finger pair of a slave and its cascode is its own pair of devices in the bank's schematic.

## Benches

| Bench | Figures | Rows |
|---|---|---|
| bias_dc | every line current, supply current, compliance, headroom, n_ref | bias_core_current (tt), bias_line_compliance, bias_headroom; i0_line_current and i0_line_spread in `signoff/bias_core.toml` |
| bias_wake | settling of every line after enable and after a supply ramp, reference start | bias_line_settle, bias_reference_start, bias_supply_settle |
| bias_start | I0 at the end of a 10 ms supply ramp | bias_slow_ramp_start |
| ref_loop | loop gain, crossover and phase margin, operating point | reference_phase_margin, reference_loop_running, reference_loop_solution |

`ref_loop` is a command bench (`benches/ref_loop.py`). It takes the netlist that signoff supplies for `ptat_ref`, moves the gates of M1, M2 and M10 from PBIAS to a new pin, and runs `benches/ref_loop.sp` on that copy, with a 1 PH inductor closing the loop at DC and replica gates keeping the load on the opened drain. The loop has one dominant pole at PBIAS. Its DC gain is 53.5, 58.1 and 42.2 dB, its crossover 59, 56 and 62 kHz and its phase margin 88.8, 88.9 and 89.2 degrees at tt, ss_cold and ff_hot.
