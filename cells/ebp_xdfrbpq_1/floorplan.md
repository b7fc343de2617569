# Floorplan of ebp_xdfrbpq_1

## Design

ebp_xdfrbpq_1 is drawn by cells/ebp_xdfrbpq_1/layout.py on the double-height frame of pcells/ebp, as ebp_ser2_1 is: VSS rails at y = 0 and 7.56 um, VDD at 3.78 um, one NWell from 1.75 to 5.81 um, and the upper row flipped about the VDD rail so that the pMOS of both rows face each other. The cell is 7.68 um wide (16 sites of ebp_dh) and 58.06 um2, against the goal of 14 sites (6.72 um, 50.80 um2) and 63.50 um2 for sg13g2_xor2_1 and sg13g2_dfrbpq_1 side by side. It draws no Metal2, and every pin is Metal1 on a gate.

The latches are stacked as in ebp_ser2_1: the master in the lower row, the slave in the upper row, the slave's F column over the master's T and its T column over the master's F, so that cp and cn cross the VDD rail as two straight GatPoly columns. The device widths are the schematic's, one finger each, kept in the dictionaries at the top of layout.py.

| row | from left to right | transistors |
| --- | --- | --- |
| lower | B and A inverters in one chain sharing their rail diffusion, both TGs of the XNOR in one chain sharing x, landing of bb, RESET_B and cp columns, master latch, master inverter | 18 |
| upper | B' inverter, output inverter, the slave latch mirrored with its NAND2, mb and cp joins, second clock inverter and CLK inverter sharing VSS | 18 |

## Input stage

The TGs are steered as the select gates of ebp_ser2_1: an comes from the A inverter along GatPoly at POLY_MID to the first TG's nMOS and the second TG's pMOS. A reaches the first TG's pMOS by GatPoly at L3 from the A inverter's gate, and the second TG's nMOS by the GatPoly lane along the lower VSS rail, so no Metal1 stands between the TGs. x is joined there by one riser, which goes on up to the upper track and along it to the master.

- bn leaves the B inverter at the cell's side, on a contact above its riser, and runs on a lane at y = 3.28 um, clear of the ntap, to a contact above the first TG's end.
- The B' inverter stands in the upper row above the B inverter. Its output bb comes down to the lane under the VDD rail and lands beside the second TG's end at L2, as d1n of ebp_ser2_1, since x's track passes over that end.

## Latches

The master is one chain of the `chain` PCell: its TG, the clocked device of its feedback NAND2, and the NAND2's mb and RESET_B devices, `x T.n ma F.n ~0.41 B ~0.40 R VSS` over `x T.p ma F.p mfp B VDD R mfq`. The NAND2's two pMOS are in parallel from mfp to VDD, so no strip holds them and F without visiting mfp twice: mfq, beyond R, is mfp again, and both come down to a wire at L3. The master inverter stands after a diffusion break, since the pMOS row ends on mfq.

- ma goes to the master inverter at L2, and mb comes back to the master's B at L1.
- The stack middle between F and B is 0.41 um, so that B's column clears the slave's mb end above it. The one between B and R is 0.40 um, so that RESET_B's contact on the lower track fits between B and the VSS riser.
- cn: jog from T's nMOS to F's pMOS under the ma riser, and F's pMOS column up into the slave's T pMOS. cp: T's pMOS column up into the slave's F pMOS, and F's nMOS on the GatPoly lane along the lower VSS rail to cp's column, which rises into the VDD rail and runs to T's column. The lower track is RESET_B's.

The slave is one chain with its forward NAND2, `mb T.n sa F.n ~0.35 B VSS SR ~ SI sb` over `mb T.p sa F.p ~0.35 B VDD SR sb SI VDD0`, mirrored, and the output inverter stands mirrored after a break at its left end, its gate towards sb. The slave's clocks are wired as in ebp_ser2_1.

| net | slave, upper row |
| --- | --- |
| sa | riser between T and F, on at L1 to SI |
| sb | the NAND2's nMOS contact at the chain's end and its pMOS contact between SR and SI, on L3 to the feedback's B and the output inverter's gate |
| RESET_B | SR, straight down across the VDD rail |

## Crossings of the VDD rail

The ntap under the VDD rail is cut wherever GatPoly runs under it.

| net | how it crosses |
| --- | --- |
| bn | column from the contact above the B inverter's output up to the middle of the rail, band right to the B' inverter's gate column, which comes down into it |
| bb | contact beside the B' inverter's output on the upper row's track, column down to a lane at y = 3.59 um, lane right to the landing beside the second TG's end |
| RESET_B | the slave's SR column, straight down to its contact on the lower row's lower track, which runs to a contact on the master's R |
| cp, cn | the two stacked clock columns, and cp's column from the lower lane with the band to the master's T |
| mb | the master's B column, straight up beside the slave's mb end to a contact at the upper row's L3 |

## Pins

| pin | shape |
| --- | --- |
| A | bar at L3 across the B and A inverters' shared rail diffusion |
| B | bar at L1 across the same diffusion |
| CLK | stub from L1 to L2 on the CLK inverter's gate, as in ebp_ser2_1 |
| RESET_B | the lower row's lower track from the SR column to the master's R |
| Q | the output inverter's riser |

## Width

The cell takes 16 sites (7.68 um) against the goal of 14 (6.72 um). The master's T column stands at x = 4.49 um, and the lower row sets the width on both sides of it.

- Left of T, the lower row holds the B and A inverters and the TGs (2.85 um) and three vertical features: bb's landing, RESET_B's column and cp's column, 1.67 um from the second TG's end contact to T. RESET_B's column is the slave's SR, 0.99 um left of T, and it must clear bb's landing.
- Right of T, the lower row needs 3.11 um: the master to the end of mfq (1.99 um), the diffusion break and the master inverter (1.02 um) and half a space. The master inverter has no place in the chain, since the pMOS row ends on mfq, and none in the upper row, where ma would need a crossing of its own beside the clock inverters.
- The upper row needs 4.07 um left of T (the B' inverter, the output inverter and 1.91 um of slave, with two breaks) and 2.61 um right of it, 0.42 and 0.50 um less than the lower row.
- Compaction pass. Against the first drawing (17 sites) the pass took A off the Metal1 between the TGs, so that x is joined there and its riser from the lower to the upper track left the gap (0.34 um), and drew the NAND2 in one finger, which the sizing's 0.58 um nMOS allow, with the output inverter beside the slave instead of in its chain. Two sites more were not found. Moving the B inverter up beside the B' inverter would take 0.51 um off the lower row's left but add as much to the upper row's, which would then set T at 4.575 um and the cell at 7.685 um, over 16 sites; every other move found (the master inverter into the upper row, the output inverter to its right end) costs more on one side than it saves on the other.
- What holds the width: the master's NAND2 pMOS, which cost the break before the master inverter, and RESET_B, which needs a rail crossing and a track of its own past the master, so that x takes the upper track and bb must land beside the second TG.

## Widths the drawing takes

layout.py places everything from the widths in its dictionaries, so a new set of widths needs no other edit within these bounds. They come from the rules, and were probed with DRC and LVS on a copy with the schematic changed to match: a 0.40 um master T nMOS, 0.35 um master B and R nMOS, a 0.40 um first TG nMOS and 0.80 um slave T and second clock inverter pMOS fail, and 0.35, 0.30, 0.35 and 0.70 um pass.

| devices | bound | what sets it |
| --- | --- | --- |
| master T nMOS (XMNMT) | 0.35 um | cp's lane along the lower VSS rail passes under it (Gat.b) |
| first TG nMOS (XMNG0) | 0.35 um | A's lane along the lower VSS rail passes under it (Gat.b) |
| master B and R nMOS (XMNMF, XMNMR) | 0.32 um | RESET_B's contact on the lower track sits under their stack middle (Gat.d, Cnt.e) |
| first TG pMOS (XMPG0) | 0.42 um | bn's contact above the TG's end (Gat.b) |
| B and A inverter pMOS (XMPB, XMPA) | 0.59 um | bn's lane above them (Gat.b) |
| slave T pMOS, second clock inverter pMOS, B' inverter pMOS (XMPST, XMPCC, XMPBB) | 0.71 um | contacts on the upper row's track along the VDD rail (Gat.d), as in ebp_ser2_1 |
| every nMOS, every pMOS | 0.58 um, 0.97 um | one finger in its row (N_ROOM, P_ROOM) |

## Open points

- CLK to Q, setup and hold of the drawn cell wait for the sequential characteriser; the cell is not in CHARACTERISED.
- The A, B, CLK, RESET_B and Q pins have not yet been reached by the router in a block. RESET_B's pin is the 0.16 um track along the lower VSS rail.
