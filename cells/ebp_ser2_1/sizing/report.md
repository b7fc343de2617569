# Sizing of ebp_ser2_1

## Chosen widths

ebp_ser2_1 stores S ? D1 : D0 on the rising edge of CLK, with no reset, in 32 transistors. Inverters on S, D0 and D1 drive two transmission gates into node m, a master latch open while CLK is low and a slave latch open while CLK is high follow, and an inverter drives Q. Two inverters make cn and cp from CLK for both latches. We chose the widths on the schematic, one finger per device, within the widths that the layout draws (nMOS 0.30 to 0.58 um, pMOS 0.30 to 0.97 um). Every length stays at 0.13 um.

| group | devices | nMOS um | pMOS um |
| --- | --- | --- | --- |
| input inverters | XMNS, XMPS, XMND0, XMPD0, XMND1, XMPD1 | 0.30 | 0.30 |
| select gates | XMNG0, XMPG0, XMNG1, XMPG1 | 0.30 | 0.30 |
| CLK inverter | XMNC, XMPC | 0.50 | 0.30 |
| second clock inverter | XMNCC, XMPCC | 0.30 | 0.64 |
| master gate | XMNMT, XMPMT | 0.30 | 0.30 |
| master inverter | XMNMI, XMPMI | 0.58 | 0.64 |
| slave gate | XMNST, XMPST | 0.58 | 0.64 |
| slave inverter | XMNSI, XMPSI | 0.50 | 0.80 |
| clocked feedback, both latches | XMNMF, XMNMC, XMPMC, XMPMF, XMNSF, XMNSC, XMPSC, XMPSF | 0.30 | 0.30 |
| output inverter | XMNQ, XMPQ | 0.58 | 0.97 |

The cell has 13.03 um of gate width, against 15.61 um at the placeholder widths it was drawn with.

## How they were chosen

`build/venv/bin/python cells/ebp_ser2_1/sizing/sizing.py sweep --write --output build/ser_sizing/sweep.txt` ran the sweep, wrote its pick into cells/ebp_ser2_1/ebp_ser2_1.spice and then checked it. build/ser_sizing/sweep.txt holds every stage's table. All runs are at tt, 1.20 V, 25 C, with 0.0966 ns ramps (20 % to 80 %) and 0.0234 pF on Q, through three benches.

| bench | what it measures |
| --- | --- |
| benches/ser_clock.sp | CLK to Q for each edge of Q with the data long settled, CLK charge over each edge, Q late in each low phase of CLK, for ours and sg13g2_dfrbpq_1, and sg13g2_mux2_1's delay for each pin, edge and side state |
| benches/ser_timing.sp | 24 copies of ebp_ser2_1, one for each setup or hold case (pin, edge and side state), each with its own data-to-clock time |
| benches/ser_kit_timing.sp | the same for sg13g2_dfrbpq_1 on D, with RESET_B high |

The sweep runs in six stages. Each stage varies its own widths over a grid and holds the rest at the previous stage's pick. It starts with every device at its layout limit, except the clocked feedback inverters at 0.30 um, since they only hold a latch while its gate is shut.

- Every candidate runs ser_clock.sp. It is out if CLK to Q of either edge is over 1.1 times sg13g2_dfrbpq_1's, if its CLK capacitance is over the kit's, or if Q has left its rail before the edge that should move it.
- The rest are ranked by total gate width, least first. Equal widths go to the lower CLK to Q ratio.
- The ranked candidates are searched four at a time for setup and hold, and the first in rank order that meets every target is the stage's pick.

| stage | varies | candidates | runs | CPU-minutes | pick |
| --- | --- | --- | --- | --- | --- |
| master | master gate, master inverter | 81 | 129 | 7.8 | 0.30/0.30, 0.58/0.64 |
| input | input inverters, select gates | 81 | 129 | 9.4 | 0.30/0.30, 0.30/0.30 |
| output | output inverter | 15 | 27 | 1.8 | 0.58/0.97 |
| slave | slave gate, slave inverter | 135 | 183 | 10.2 | 0.58/0.64, 0.50/0.80 |
| clock | CLK inverter, second clock inverter | 180 | 228 | 11.5 | 0.50/0.30, 0.30/0.64 |
| output refit | output inverter | 15 | 27 | 1.9 | 0.58/0.97 |

With the 13 runs that find the kit's setup and hold first, the sweep took 736 runs and 43.0 CPU-minutes of ngspice, one thread per run on 4 workers. The check after it took 25 runs and 1.5 CPU-minutes. The whole command took 14 min 42 s of wall time and 44.5 CPU-minutes of user and system time. A run of ser_clock.sp takes about 2.2 s of CPU, ser_timing.sp 6.7 s and ser_kit_timing.sp 1.0 s.

- The master goes first because its gate loads cn, cp and mb. With the master inverter at 0.58/0.64, a master gate of 0.58/0.64 left CLK to Q falling at 1.109 times the kit's, and one of 0.30/0.30 brought it to 1.093.
- Every pMOS of the output that is smaller than 0.97 um missed CLK to Q rising in both output stages, and every nMOS smaller than 0.58 um missed it falling.
- The clock stage picked a skewed CLK inverter (0.50/0.30). Its nMOS pulls cn down on CLK's rising edge, which sets CLK to Q, and the weak pMOS only delays cn on CLK's falling edge, which opens the master.

## Setup and hold search

Setup is the smallest data-to-clock time, 50 % to 50 %, at which Q is right and CLK to Q is at most 10 % longer than with the data long settled. Hold is found the same way from the other side. The tool bisects every case of a flip-flop at once, one ngspice run per step.

- A point passes when Q has crossed 50 % by the clock edge plus 1.1 times the settled CLK to Q of its edge from ser_clock.sp, and is within 0.1 VDD of its rail 0.9 ns after the edge.
- Setup is searched between -0.2 and 0.6 ns and hold between -0.4 and 0.4 ns. Both ends are run first, and the search fails unless the first end fails and the second passes in every case.
- Ten halvings bring every bracket under 1 ps, so a search takes 12 runs, and the requirement reported is the passing end.
- S is searched with D0 and D1 at different levels, for both levels stored. D0 is searched with S = 0 and D1 at each level, and D1 with S = 1 and D0 at each level. Each pin and edge keeps the largest requirement over its side states.

## Feedback stack order

The sweep ran with the data device of each clocked feedback inverter next to the latch node. The layout puts the clocked device there instead, so that the latch's gate and clocked device stand in two crossed columns side by side (Floorplan of ebp_ser2_1, Latches). The schematic follows the layout, and the widths stay as the sweep chose them.

## Figures at the chosen widths

`build/venv/bin/python cells/ebp_ser2_1/sizing/sizing.py check` ran the schematic with the clocked devices next to the nodes, beside sg13g2_dfrbpq_1 and sg13g2_mux2_1 in the same benches. It took 25 runs and 2.3 CPU-minutes.

| figure | ebp_ser2_1 | sg13g2_dfrbpq_1 | target | met |
| --- | --- | --- | --- | --- |
| CLK to Q, Q rising | 251.2 ps | 245.0 ps | at most 269.5 ps | yes |
| CLK to Q, Q falling | 243.9 ps | 229.4 ps | at most 252.4 ps | yes |
| CLK capacitance, CLK rising | 1.7 fF | 3.7 fF | at most 3.7 fF | yes |
| CLK capacitance, CLK falling | 1.7 fF | 3.7 fF | at most 3.7 fF | yes |

The sweep's own check, with the data devices next to the nodes, gave 262.9 and 250.8 ps. With the clocked device next to the node, an open latch's node no longer sees the stack's middle diffusion through the data device.

CLK capacitance is the charge from CLK's source in a window from the start of the ramp to 0.5 ns after its middle, over VDD, for both cells. It includes what the clock inverter's gate takes back through its drain, which is why the kit cell comes out above its Liberty figure (2.97 and 2.54 fF).

Setup and hold per pin and edge, with the side state that gave the largest requirement (for D0 and D1 both side states gave the same value to 0.1 ps):

| pin and edge | setup ps | side state | hold ps | side state |
| --- | --- | --- | --- | --- |
| D0 rising | 135.9 | D1 = 0 or 1 | -90.6 | D1 = 0 or 1 |
| D0 falling | 186.7 | D1 = 0 or 1 | -84.4 | D1 = 0 or 1 |
| D1 rising | 132.8 | D0 = 0 or 1 | -87.5 | D0 = 0 or 1 |
| D1 falling | 189.1 | D0 = 0 or 1 | -86.7 | D0 = 0 or 1 |
| S rising | 172.7 | D0 = 1, D1 = 0 | -70.3 | D0 = 1, D1 = 0 |
| S falling | 170.3 | D0 = 0, D1 = 1 | -68.0 | D0 = 0, D1 = 1 |

sg13g2_dfrbpq_1 needs 119.5 ps of setup for D rising and 114.1 ps for D falling, and holds of -65.6 and -32.8 ps.

The kit pair's path is sg13g2_mux2_1's delay for the same pin, edge and side state, plus sg13g2_dfrbpq_1's setup for the edge its D sees, plus its CLK to Q for the edge of Q. Ours is the setup plus our CLK to Q for the same edge of Q. Each side keeps its largest value over side states.

| pin and edge | ours ps | kit pair ps | met |
| --- | --- | --- | --- |
| D0 rising | 387.1 | 538.8 | yes |
| D0 falling | 430.6 | 538.3 | yes |
| D1 rising | 384.0 | 538.6 | yes |
| D1 falling | 433.0 | 538.3 | yes |
| S rising | 416.6 | 575.7 | yes |
| S falling | 414.2 | 575.0 | yes |

Each hold is held to sg13g2_dfrbpq_1's hold for the edge that the kit pair's D would see, plus 0.02 ns. For S, whose side states make D rise in one and fall in the other, that is the larger of the two.

| pin and edge | ours ps | bound ps | met |
| --- | --- | --- | --- |
| D0 rising | -90.6 | -45.6 | yes |
| D0 falling | -84.4 | -12.8 | yes |
| D1 rising | -87.5 | -45.6 | yes |
| D1 falling | -86.7 | -12.8 | yes |
| S rising | -70.3 | -12.8 | yes |
| S falling | -68.0 | -12.8 | yes |

Every target is met on the schematic.

## Two output fingers

`sizing.py check --fingers 2` repeats XMNQ and XMPQ as XMNQ2 and XMPQ2 at the same widths, with every other width as chosen.

| figure | one finger | two fingers | bound |
| --- | --- | --- | --- |
| CLK to Q, Q rising | 251.2 ps | 230.7 ps | 269.5 ps |
| CLK to Q, Q falling | 243.9 ps | 228.8 ps | 252.4 ps |
| D1 falling setup + CLK to Q | 433.0 ps | 418.6 ps | 538.3 ps |
| gate width | 13.03 um | 14.58 um | |

The second finger costs 1.55 um of gate width, a second output finger in the layout, and the switching energy of the larger load on sb. CLK capacitance does not change. We kept one finger, since it meets every target.

## Limits of these figures

- The margins on CLK to Q are 18.3 ps (6.8 %) rising and 8.5 ps (3.4 %) falling, on the schematic. Wiring in the extracted cell (13.1 fF in signoff's pex) adds load to sb, sa and cn, and the extracted cell has not been simulated here.
- The clock stage's runner-up differs only in a CLK inverter nMOS of 0.58 um. It costs 0.08 um of gate width and brought CLK to Q to 1.055 and 1.074 times the kit's in the stage's runs, against 1.073 and 1.093 for the pick. It is the cheapest margin we found for the extracted cell.
- The kit pair's multiplexer drives 0.0234 pF, the point of the targets. Driving only an sg13g2_dfrbpq_1 D pin instead, in a copy of ser_clock.sp, its delays fell by 66 to 74 ps, which leaves our D0 and D1 falling paths 16 and 14 ps under the pair's rather than 82 and 80 ps.
- The 10 % limit in the setup and hold search uses one settled CLK to Q per edge of Q, from ser_clock.sp with S = 0 and D0 moving, not each case's own. The bracket check runs every case at its settled end, where each one passed.
- Everything here is at tt, 1.20 V, 25 C. The skewed CLK inverter widens the overlap of cn and cp at CLK's fall, when the master opens as the slave shuts. ser_clock.sp finds Q still at its rail late in each low phase at tt, but hold at the fast corner and this race there are not covered.
- CLK internal energy per cycle, which the plan also compares with sg13g2_dfrbpq_1, is not measured by this tool. The comparison in Comparison with the kit's cells measures it on the extracted cells.
- The stages are greedy, so the pick depends on their order, and a grid value at its layout limit is as far as each stage could go.
