# Floorplan of ebp_ser2_1

## Design

ebp_ser2_1 is drawn by cells/ebp_ser2_1/layout.py on the double-height frame of pcells/ebp: VSS rails at y = 0 and 7.56 um, VDD at 3.78 um, one NWell from 1.75 to 5.81 um, and the upper row flipped about the VDD rail so that the pMOS of both rows face each other. The cell is 6.72 um wide (14 sites of ebp_dh) and 50.80 um2, against 67.13 um2 for sg13g2_mux2_1 and sg13g2_dfrbpq_1 side by side. Metal1 stays inside the cell, and Metal2 stays free for the router.

The latches are stacked. The master is in the lower row and the slave in the upper row, with the slave's feedback clock column over the master's gate column and the slave's gate column over the master's feedback clock column. Each of these pairs carries one clock net through both pMOS rows, so both clocks cross the VDD rail as straight GatPoly columns.

| row | from left to right | transistors |
| --- | --- | --- |
| lower | S inverter, both select gates (as in ebp_mux2_1), landing of d1n, m riser, cp column, master latch, mb column | 14 |
| upper | D0 and D1 inverters sharing VSS, output inverter, slave latch mirrored, mb and cp joins, second clock inverter and CLK inverter sharing VSS | 18 |

## Latches

Each latch is one chain of the `chain` PCell: its gate, the clocked device of its feedback, the feedback's data device and its inverter. The clocked device stands next to the latch node, so the gate and the clocked device are two crossed columns side by side. One diagonal of the pair is joined by GatPoly at POLY_MID under the node's riser. The other diagonal's pieces leave the row on opposite sides.

| net | master, lower row | slave, upper row |
| --- | --- | --- |
| cn | jog from T's nMOS to F's pMOS, and F's pMOS column up into the slave's T pMOS | T's pMOS on the upper row's track along the VDD rail, F's nMOS on its track along the top VSS rail |
| cp | T's pMOS column up into the slave's F pMOS, F's nMOS on the lower track to the cp column | jog from F's pMOS to T's nMOS, and T's nMOS on the GatPoly lane along the top VSS rail |

Both upper tracks end at contacts on the gate of the second clock inverter, which the CLK inverter's output drives at L3. The lane along the top VSS rail turns up beside the slave's mb end and meets the second clock inverter's output at L1.

- The slave's stack middle is 0.35 um long instead of 0.18 um. F's contact to the track beyond its nMOS then clears B's column and the wider Activ of the slave's 0.58 um gate nMOS.
- Inside each latch, the node goes to its inverter at L3 and the output comes back to the feedback's data gate at L1.

## Crossings of the VDD rail

The ntap under the VDD rail is cut wherever GatPoly runs under it.

| net | how it crosses |
| --- | --- |
| d0n | contact above the lower A0 end, GatPoly lane at y = 3.33 um left to the D0 output, contact above it |
| d1n | contact beside the lower A1 end in the channel, GatPoly lane at y = 3.64 um left to the D1 output, contact above it |
| cp | column from the lower track contact, lane along the middle of the rail to the master's T column |
| cp, cn | the two stacked clock columns |
| mb | contact beside the master's mb end, lane along the middle of the rail, column up beside the slave's mb end |

The D inverters sit left of the select gates, above the S inverter, so that the output inverter fits between them and the slave. Two lanes one above the other carry d0n and d1n there.

## Pins

| pin | shape |
| --- | --- |
| S | riser from L1 to L3 between the select gates, as in ebp_mux2_1 |
| D0, D1 | bars at L1 and L3 across the D inverters' shared rail diffusion |
| CLK | stub from L1 to L2 on the CLK inverter's gate |
| Q | the output inverter's riser |

## Width

The cell takes 14 sites against the goal of 12 (5.76 um). The width is set by the upper row.

- Before the master's T column, the upper row holds the D inverters (1.32 um), the output inverter (0.81 um), two diffusion breaks and the slave's half up to its F column, 4.06 um in all. The lower row needs 3.87 um there.
- After the master's F column, the slave's end, the mb and cp joins and the two clock inverters need 2.10 um.
- The output inverter must stand beside the slave's sb end, which the mirrored slave puts on its left. We found no place for it in the lower row, whose left part holds the select gates and the crossings.
- Moving cp off the lower track onto the lane along the lower VSS rail would free 0.34 um in the lower row, and a slave stack middle of 0.18 um 0.17 um in the upper row. Neither brings the cell to 13 sites while the output inverter stays in the upper row.

## Open points

- CLK to Q, setup and hold of the drawn cell wait for the sequential characteriser, and the routed tour for ebp_dh rows.
- The D0, D1, S, CLK and Q pins have not yet been reached by the router in a block.
