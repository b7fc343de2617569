# Floorplan of ebp_xdfrbpq_1

## Design

ebp_xdfrbpq_1 is drawn by cells/ebp_xdfrbpq_1/layout.py on the double-height frame of pcells/ebp, as ebp_ser2_1 is: VSS rails at y = 0 and 7.56 um, VDD at 3.78 um, one NWell from 1.75 to 5.81 um, and the upper row flipped about the VDD rail so that the pMOS of both rows face each other. The cell is 8.16 um wide (17 sites of ebp_dh) and 61.69 um2, against the goal of 14 sites (6.72 um, 50.80 um2) and 63.50 um2 for sg13g2_xor2_1 and sg13g2_dfrbpq_1 side by side. It draws no Metal2, and every pin is Metal1 on a gate.

The latches are stacked as in ebp_ser2_1: the master in the lower row, the slave in the upper row, the slave's F column over the master's T and its T column over the master's F, so that cp and cn cross the VDD rail as two straight GatPoly columns. The device widths are the schematic's, kept in the dictionaries at the top of layout.py. The slave's NAND2 nMOS (0.80 um) are wider than the nMOS row (0.58 um), so the NAND2 is drawn in two fingers of half width, its pMOS too.

| row | from left to right | transistors |
| --- | --- | --- |
| lower | B and A inverters in one chain sharing their rail diffusion, both TGs of the XNOR in one chain sharing x (wired as the select gates of ebp_ser2_1), landing of bb, x riser, RESET_B and cp columns, master latch, master inverter | 18 |
| upper | B' inverter, the slave latch mirrored with its NAND2 and the output inverter in one chain, mb and cp joins, second clock inverter and CLK inverter sharing VSS | 18 (22 drawn, with the NAND2's fingers) |

## Latches

The master is one chain of the `chain` PCell: its TG, the clocked device of its feedback NAND2, and the NAND2's mb and RESET_B devices, `x T.n ma F.n ~0.41 B ~0.40 R VSS` over `x T.p ma F.p mfp B VDD R mfq`. The NAND2's two pMOS are in parallel from mfp to VDD, so no strip holds them and F without visiting mfp twice: mfq, beyond R, is mfp again, and both come down to a wire at L3. The master inverter stands after a diffusion break, since the pMOS row ends on mfq.

- ma goes to the master inverter at L2, and mb comes back to the master's B at L1.
- The stack middle between F and B is 0.41 um, so that B's column clears the slave's mb end above it. The one between B and R is 0.40 um, so that RESET_B's contact on the lower track fits between B and the VSS riser.
- cn: jog from T's nMOS to F's pMOS under the ma riser, and F's pMOS column up into the slave's T pMOS. cp: T's pMOS column up into the slave's F pMOS, and F's nMOS on the GatPoly lane along the lower VSS rail to cp's column, which rises into the VDD rail and runs to T's column. The lower track is RESET_B's.

The slave is one chain too, with the forward NAND2 in two fingers and the output inverter on its far end: `mb T.n sa F.n ~0.35 B VSS SR1 srn SI1 sb SI2 srn2 SR2 VSS0 Q Qy` over `mb T.p sa F.p ~0.35 B VDD SR1 sb SI1 VDD2 SI2 sb2 SR2 VDD0 Q Qy`, mirrored. Its clocks are wired as in ebp_ser2_1.

| net | slave, upper row |
| --- | --- |
| sa | riser between T and F, on at L1 to SI1; SI1 and SI2 are joined by GatPoly at POLY_MID |
| sb | the nMOS contact between the SI fingers and the two pMOS contacts, on L3 to the feedback's B and the output inverter's gate |
| srn | srn and srn2 joined on the track along the top VSS rail, which is free between the two VSS risers of the NAND2 |
| RESET_B | SR1 and SR2 joined by a GatPoly lane between the pMOS and the VDD rail, as far from the rail as ebp_ser2_1's lane for d0n |

## Crossings of the VDD rail

The ntap under the VDD rail is cut wherever GatPoly runs under it.

| net | how it crosses |
| --- | --- |
| bn | contact above the B inverter's output at the cell's side, column up to the middle of the rail, band right to the B' inverter's gate column. A lane at y = 3.28 um, clear of the ntap, takes bn to the first TG's end |
| bb | contact beside the B' inverter's output on the upper row's track, column down to a lane at y = 3.59 um, lane right to the landing beside the second TG's end (as d1n in ebp_ser2_1) |
| RESET_B | the slave's SR1 column, straight down to its contact on the lower row's lower track, which runs to a contact on the master's R |
| cp, cn | the two stacked clock columns, and cp's column from the lower lane with the band to the master's T |
| mb | the master's B column, straight up beside the slave's mb end to a contact at the upper row's L3 |

## Pins

| pin | shape |
| --- | --- |
| A | riser from L1 to L3 between the TGs, as S of ebp_ser2_1 |
| B | bar at L1 across the B and A inverters' shared rail diffusion |
| CLK | stub from L1 to L2 on the CLK inverter's gate, as in ebp_ser2_1 |
| RESET_B | the lower row's lower track from the SR1 column to the master's R |
| Q | the output inverter's riser at the upper row's left end |

## Width

The cell takes 17 sites (8.16 um) against the goal of 14 (6.72 um). The master's T column stands at x = 4.855 um.

- The lower row sets T's position. Left of it stand the B and A inverters and the TGs (2.85 um) and four vertical features: bb's landing, x's riser from the lower to the upper track, RESET_B's column with its pad and cp's column (2.04 um from the second TG's end contact to T). RESET_B's column is the slave's SR1, 1.02 um left of T.
- Right of T, the lower row needs 3.11 um: the master to the end of mfq (1.99 um), the diffusion break and the master inverter (1.02 um). The master inverter has no place in the chain, since the pMOS row ends on mfq, and none in the upper row, whose right end holds the clock inverters and whose ma would need another crossing.
- The upper row needs 4.70 um left of T (the B' inverter, a break and 3.56 um of slave with its NAND2 fingers and the output inverter) and 2.61 um right of it.
- Compaction pass. Taking A to the second TG's nMOS on the lower lane instead of on the riser between the TGs would let x's node be joined in the channel there and drop x's riser from the gap, 0.34 um off the lower row's left part. The upper row then sets T at 4.695 um, and with the lower row's 3.11 um to the right the cell needs 7.81 um, still 17 sites. The other slack found (0.03 um in the master's F to B middle, 0.02 um in B to R, 0.01 um at the B' inverter's side) does not reach 16 sites (7.68 um) either, so the 17-site cell is landed.
- What holds the width: the NAND2's 0.80 um nMOS, which take four columns in the slave instead of two, the master's NAND2 pMOS, which cost the break before the master inverter, and RESET_B, which needs a rail crossing and a track of its own past the master.

## Widths the drawing takes

layout.py places everything from the widths in its dictionaries, so a new set of widths needs no other edit within these bounds, which come from the rules and were probed with DRC and LVS on a copy (both 0.80 um pMOS, a 0.40 um master T nMOS, 0.35 um master B and R nMOS and a 0.50 um first TG pMOS fail; 0.70, 0.35, 0.30 and 0.40 um pass).

| devices | bound | what sets it |
| --- | --- | --- |
| master T nMOS (XMNMT) | 0.35 um | cp's lane along the lower VSS rail passes under it (Gat.b) |
| master B and R nMOS (XMNMF, XMNMR) | 0.32 um | RESET_B's contact on the lower track sits under their stack middle (Gat.d, Cnt.e) |
| first TG pMOS (XMPG0) | 0.42 um | bn's contact above the TG's end (Gat.b) |
| B and A inverter pMOS (XMPB, XMPA) | 0.59 um | bn's lane above them (Gat.b) |
| slave T pMOS, second clock inverter pMOS, B' inverter pMOS (XMPST, XMPCC, XMPBB) | 0.71 um | contacts on the upper row's track along the VDD rail (Gat.d), as in ebp_ser2_1 |
| NAND2 (XMNSI, XMNSR, XMPSI, XMPSR) | multiples of 10 nm, XMPSR at least 0.30 um, nMOS at most 1.16 um | two fingers of half the width each |

## Open points

- CLK to Q, setup and hold of the drawn cell wait for the sequential characteriser; the cell is not in CHARACTERISED.
- The A, B, CLK, RESET_B and Q pins have not yet been reached by the router in a block.
- If the sizing brings the NAND2's nMOS to 0.58 um or below, one finger each would shorten the slave by about 0.6 um (an estimate, not drawn), and the lower row would then set the width alone.
