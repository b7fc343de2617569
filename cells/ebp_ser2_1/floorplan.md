# Floorplan of ebp_ser2_1

## Design

ebp_ser2_1 is drawn on the double-height frame of pcells/ebp: VSS rails at y = 0 and 7.56 um, VDD at 3.78 um, one NWell from 1.75 to 5.81 um, and the upper row flipped about the VDD rail so that the pMOS of both rows face each other. The upper row is drawn through `CellBuilder.upper` in its own frame. `CellBuilder.cross` draws GatPoly under the VDD rail and cuts the ntap there by Gat.d.

A two-row test cell, one inverter in each row with their gates joined by one such crossing, passed signoff's drc, lvs, lef and abutment checks (abutment in rows of 7.56 um). It is not committed. The cell itself is not drawn yet.

The circuit is the 32-transistor schematic in this folder: inverters on S, D0 and D1, two transmission gates to node m, two clock inverters (cn, cp), a TG master latch open while CLK is low, a TG slave latch open while CLK is high, and the output inverter.

## Routing resources

Each row has three Metal1 levels in the channel between its nMOS and pMOS (L1, L2, L3) and one Metal1 track along each rail. Metal2 stays free for the router.

- A riser that joins an nMOS contact to the pMOS contact above it blocks all three levels at its x.
- A gate contact sits 0.255 um from the neighbouring diffusion contacts, so it must move 0.085 to 0.115 um sideways, away from any riser beside it.
- Every VSS contact blocks the track along the VSS rail, and every VDD contact the track along the VDD rail.
- GatPoly can run horizontally under the VDD rail where the ntap is cut. One lane fits between pMOS of 0.97 um, two between pMOS of at most 0.75 um. A full-height column blocks every lane.
- GatPoly can also run along a VSS rail, under nMOS of at most 0.35 um, as sg13g2_dfrbpq_1 does.

## What the study found

We searched device orders for each row (diffusion shared wherever a net allows, gate columns the same net in nMOS and pMOS) and worked out the routing of each candidate against the resources above.

| block | transistors | width um | order |
| --- | --- | --- | --- |
| latch, columns bridged | 8 | 2.85 | C, B, CB, A, with one diffusion break |
| latch, clock columns crossed | 8 | 2.14 | crossed clock pair, B, A, no break, 0.17 um more for a contact on the inner clock piece |
| input stage with S inverter | 10 | 3.36 | S, D0, sn (nMOS only), S, sn (pMOS only), D1 |
| input stage without S inverter | 8 | 2.85 | sn, S, D0 after a break, D1 |

- With the master in the lower row and the slave in the upper row, both clock nets can each be one GatPoly column from the lower VSS rail to the upper one, through both latches. No contact is then needed on a clock inside a latch.
- The two columns leave cn reachable from one side and cp from the other, because every channel level is taken across a latch and lanes under the VDD rail cannot cross a column. The second clock inverter joins cn to cp, so it cannot be placed. Either the VSS-rail lane carries one clock past the latches, or the latches are not stacked.
- In every order that we routed, at least one clock, the master's input m or the slave's input mb needs a rail crossing or a lane, and each costs 0.27 to 0.6 um of a row.

## Arrangement to draw

- Lower row: the input stage, then the master latch (C, B, CB, A) with its input m at the left.
- Upper row: the output inverter, then the slave latch mirrored, so that its output sb faces the output inverter and its input mb sits above the master. cn and cp are full-height columns at the master's C and CB, which are the slave's CB and C.
- cn runs right on a GatPoly lane along the upper VSS rail, under nMOS of at most 0.35 um, to the clock inverters at the right of the upper row. cp leaves its column on the lane under the VDD rail and rises into the upper row's channel beside the second clock inverter's output.
- mb crosses the VDD rail right of the master and left of the clock inverters, with a contact on each row's track along the VDD rail.
- The orders above put 6.2 um (13 sites) in the lower row before any crossing, and this arrangement comes to about 16 sites on paper. The 12-site goal needs part of the input stage in the upper row, at the cost of a rail crossing for each net that it shares with the lower row.

## Open points

- The layout, LEF, Verilog, logic check and planted fault of ebp_ser2_1 wait for the cell, and each stands in signoff/pending.
- The width goal of 5.76 um stays pending until the layout measures it.
- The sizing chose 0.50 and 0.58 um for the slave's inverter and gate nMOS, wider than the 0.35 um that a lane along the upper VSS rail allows under them. The layout either narrows them and sizes again, or carries cn another way.
- CLK to Q with Q falling meets its bound on the schematic by 1.6 ps, so the extracted cell may miss it (Sizing of ebp_ser2_1, Figures at the chosen widths).
