# Sizing of ebp_xdfrbpq_1

## What was run

`build/venv/bin/python cells/ebp_xdfrbpq_1/sizing/sizing.py check` runs the schematic at tt, 1.20 V, 25 C, with 0.0966 ns ramps and 0.0234 pF on Q, beside sg13g2_xor2_1 and sg13g2_dfrbpq_1 in the same decks. `--width DEVICE=UM` tries a width, and `--write` writes the tried widths into the schematic. The setup and hold search, the judge of a search point, the target rows and the run tally are imported from cells/ebp_ser2_1/sizing/sizing.py. sg13g2_dfrbpq_1 on D is timed by that slice's benches/ser_kit_timing.sp.

| bench | what it measures |
| --- | --- |
| benches/xdff_clock.sp | CLK to Q for each edge of Q, CLK charge over each edge, Q late in each low phase, CLK energy over one cycle (2 to 4 ns, from the cell's own supply) with Q held at 0 and at 1, RESET_B falling to Q falling with CLK high and with CLK low, for ours and sg13g2_dfrbpq_1, and sg13g2_xor2_1's delay for each pin, edge and side state |
| benches/xdff_timing.sp | 16 copies of ebp_xdfrbpq_1, one for each setup or hold case (A or B, edge, level of the other pin), each at its own data-to-clock time |

The searches and their limits are those of the first slice (Sizing of ebp_ser2_1, Setup and hold search). For a setup or a hold, the kit pair's D sees A's edge when B = 0 and the opposite edge when B = 1, and B's edge in the same way. A check takes 25 runs and 2.0 to 2.3 CPU-minutes, on 3 workers.

The widths are held to the rows of pcells/ebp/frame.py, one finger per device: nMOS 0.30 to 0.58 um (N_ROOM) and pMOS 0.30 to 0.97 um (P_ROOM), as for the first slice. The PCells refuse a wider device.

## Widths chosen

The committed schematic missed CLK to Q falling (253.5 ps, 1.105 x the kit's 229.4 ps). Its NAND2 stack XMNSI and XMNSR at 0.80 um is also wider than the nMOS row allows in one finger. Four devices change, and every other width stays as committed.

| device | role | old um | new um |
| --- | --- | --- | --- |
| XMNC | CLK inverter nMOS, pulls cn down on CLK's rise | 0.50 | 0.58 |
| XMPMI | master inverter pMOS, holds mb high while the slave TG charges sa | 0.64 | 0.97 |
| XMNSI | slave NAND2 nMOS on sa | 0.80 | 0.58 |
| XMNSR | slave NAND2 nMOS on RESET_B | 0.80 | 0.58 |

The gate width goes from 15.03 to 15.00 um. The widths were committed in d1741c0, 20 minutes into the work.

The choice came from runs of xdff_clock.sp alone, one or more devices changed from the committed widths. The table gives CLK to Q as a multiple of sg13g2_dfrbpq_1's (bound 1.1).

| change | Q rising | Q falling |
| --- | --- | --- |
| none (committed) | 1.074 | 1.105 |
| XMNC 0.58 | 1.057 | 1.087 |
| XMPSI 0.97 | 1.099 | 1.085 |
| XMNMI 0.80 (wider than the row) | 1.073 | 1.085 |
| XMNQ 0.80 (wider than the row) | 1.093 | 1.024 |
| XMNST 0.80 (wider than the row) or XMPST 0.80 | 1.071, 1.065 | 1.105, 1.108 |
| XMNC 0.58, XMPMI 0.97 | 1.018 | 1.087 |
| XMNC 0.58, XMPMI 0.97, stack 0.58 (chosen) | 1.058 | 1.064 |
| the same with XMPCC 0.80 | 1.065 | 1.055 |
| the same with XMPST 0.80, XMPCC 0.80 | 1.054 | 1.058 |
| the same with XMPSI 0.97 | 1.081 | 1.045 |

The nMOS stack trades Q rising (sb falls through it) against Q falling (sa drives its gate). In a grid of XMPST, XMPSI and XMPCC with the stack at 0.58 um, no set brought the slower edge under 1.054, so the chosen set, with four changes, stands 1 % off the best. Only an output nMOS wider than 0.58 um went further (XMNQ 0.70 um with the stack at 0.80 um gave 1.028 and 1.035), which would need a second finger, a new device name.

## Figures at the chosen widths

`sizing.py check` on the committed schematic (build/xdff_sizing/check.txt):

| figure | ebp_xdfrbpq_1 | kit | target | met |
| --- | --- | --- | --- | --- |
| CLK to Q, Q rising | 259.1 ps | 245.0 ps | at most 269.5 ps | yes |
| CLK to Q, Q falling | 244.0 ps | 229.4 ps | at most 252.4 ps | yes |
| CLK capacitance, CLK rising | 1.9 fF | 3.7 fF | at most 3.7 fF | yes |
| CLK capacitance, CLK falling | 1.9 fF | 3.7 fF | at most 3.7 fF | yes |
| CLK energy per cycle, Q = 0 | 11.3 fJ | 19.1 fJ | at most 19.1 fJ | yes |
| CLK energy per cycle, Q = 1 | 11.3 fJ | 19.2 fJ | at most 19.2 fJ | yes |
| RESET_B to Q falling, CLK high | 238.1 ps | 295.4 ps | none set | 0.81 x |
| RESET_B to Q falling, CLK low | 244.4 ps | 287.3 ps | none set | 0.85 x |

Setup plus CLK to Q against the kit pair's path (sg13g2_xor2_1's delay for the same pin, edge and side state, plus sg13g2_dfrbpq_1's setup on D for the edge D sees, plus its CLK to Q for the edge of Q). Each side keeps its largest value over the other pin's level.

| pin and edge | ours ps | worst side | kit pair ps | met |
| --- | --- | --- | --- | --- |
| A rising | 446.3 | B = 1 | 599.8 | yes |
| A falling | 444.8 | B = 0 | 578.7 | yes |
| B rising | 486.2 | A = 1 | 596.2 | yes |
| B falling | 483.1 | A = 0 | 569.1 | yes |

Hold, against sg13g2_dfrbpq_1's hold on D for the edges that D sees (-65.6 ps rising, -32.8 ps falling, the larger kept) plus 0.02 ns:

| pin and edge | ours ps | worst side | bound ps | met |
| --- | --- | --- | --- | --- |
| A rising | -77.3 | B = 0 | -12.8 | yes |
| A falling | -81.3 | B = 0 | -12.8 | yes |
| B rising | -105.5 | A = 0 | -12.8 | yes |
| B falling | -119.5 | A = 0 | -12.8 | yes |

Setup by case ranges from 125.8 ps (A rising, B = 0) to 242.2 ps (B rising, A = 1). B passes through two inverters, and A steers the TGs. sg13g2_dfrbpq_1 needs 119.5 and 114.1 ps of setup for D rising and falling. Every target is met on the schematic. Against the committed widths, the setups in which ma rises grew by 27 to 29 ps and the others by 5 to 6 ps, since the wider pMOS of the master inverter loads ma and raises the level that ma must reach; every hold moved further from its bound.

## Reset check (design review T1)

benches/slice_reset.sp holds A = 1 and B = 0, so every CLK rise stores 1. CLK rises at 1, 9 and 17 ns and falls at 5 and 13 ns (0.0966 ns ramps), and RESET_B moves at 0.0186 ns. Four copies of the cell, with Q unloaded, clear Q after the rise at 1 ns and release RESET_B:

| case | RESET_B falls | RESET_B rises | judged until |
| --- | --- | --- | --- |
| hh | 2 ns, CLK high | 4 ns, CLK high | the rise at 9 ns |
| hl | 2 ns, CLK high | 7 ns, CLK low | the rise at 9 ns |
| ll | 6 ns, CLK low | 8 ns, CLK low | the rise at 9 ns |
| lh | 6 ns, CLK low, held through the rise at 9 ns | 11 ns, CLK high | the rise at 17 ns |

The deck prints `q_excursion`, the highest Q over VDD from the start of each release to the start of the next rise, over the four cases. The figure is held back unless each Q read 1 before its clear and is back at 1 within 0.1 VDD 1.5 ns after the next rise, so a stored 1 is tested.

`signoff sim build/scratch_xsize/x.toml slice_reset --schematic --corner CORNER`, with a scratch configuration that includes signoff/ebpcell.limits.toml, names cells = ["ebp_xdfrbpq_1"] with schematic = "cells/{cell}/{cell}.spice", and carries the [[bench]] below:

| corner | q_excursion (VDD) |
| --- | --- |
| typ_1p20V_25C | 0.0015641 |
| slow_1p08V_125C | 0.0020953 |
| fast_1p32V_m40C | 0.0011476 |
| sf_1p08V_25C | 0.0018766 |
| fs_1p08V_25C | 0.0018395 |

Each is far under 0.1. A copy of the schematic with review T1's fault, a NAND2 on RESET_B in the master's forward stage as well, gives 1.0008 at typical, from cases hh and lh: Q rises at the release with CLK high. tests/test_slice_reset.py runs both.

The specification's row slice_reset holds the same bench, on the extracted cell, at every corner of the specification.

## Tests

tests/test_xdff_sizing.py covers the tool: each limit just inside and just past (CLK to Q per edge, CLK capacitance, CLK energy per level, setup against the pair per pin and edge, hold allowance, width ranges), the worst side state of setup and hold rows and the slower clear phase given in both orders, and fake ngspice outputs with a missing and a garbled measure. The case table and the decks' instances are checked against each other.

## Limits of these figures

- Everything is on the schematic at tt. In the first slice the extracted cell's CLK to Q was about 6 % slower than the schematic's on both edges (Comparison with the kit's cells). The same here would give about 1.12 and 1.13 x, over the bound. No set of one-finger widths that was run brought the slower edge under 1.054 x.
- RESET_B to Q has no target in the plan. It is listed beside the kit's.
- CLK energy is the cell's whole supply charge over one cycle with the data held, leakage included, as benches/ser_energy.sp takes it.
- A grid of a few devices at a time was run, not a staged sweep of every group as for the first slice.
- The reset bench runs at one CLK slew and with RESET_B's edges well apart from CLK's. Recovery and removal are the characteriser's.
