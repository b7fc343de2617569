# Sizing of ebp_xor2_1

## Chosen sizes

The nine-transistor ebp_xor2_1 is the pass-transistor XNOR to node xn, the restoring inverter to X, the keeper on xn, and the nMOS stack from X to VSS that pulls X low when A = B = 1. We chose its sizes on the schematic, within the widths that the layout draws on eight sites.

| group | devices | width um | length um |
| --- | --- | --- | --- |
| pass nMOS | XMN1, XMN2 | 0.30 | 0.13 |
| pull-up pMOS | XMP1, XMP2 | 0.97 | 0.13 |
| inverter nMOS | XMNI | 0.50 | 0.13 |
| inverter pMOS | XMPI | 0.97 | 0.13 |
| keeper | XMPK | 0.30 | 0.50 |
| output stack | XMNA, XMNB | 0.58 | 0.13 |

The cell is 3.84 um wide, eight 0.48 um sites, the same as sg13g2_xor2_1.

## How they were chosen

`$PYTHON_EXE cells/ebp_xor2_1/sizing/sizing.py sweep` runs four stages of a grid. Each stage varies its own sizes and holds the rest at the previous stage's pick, starting from the sizes drawn before the stack was added (0.58, 0.50, 0.58, 0.50, 0.30/0.50, 0.58 in the order of the table above).

- Every candidate runs benches/xor_cold.sp at ss, 1.08 V, -40 C and 125 C. Its figure is the worst cold/hot ratio over the eight arcs, which is what the row xor_cold_delay asks of it.
- A candidate is out unless every X rise arc is within 1.05 times sg13g2_xor2_1's and every X fall arc within 1.30 times, at both temperatures.
- Candidates whose worst ratio is within 0.01 of the stage's best count as equal, and the one of fewer sites wins, as layout.py draws it at those sizes. Otherwise the lower ratio wins.
- The ranked candidates are screened in order at the plain corners of the three rows, with margin: xn_high at least 0.98 VDD, xn_write at most 0.5 ns, static_ratio at most 1.5, and correct logic levels. The first that passes is the stage's pick.

| stage | varies | candidates | runs | ngspice CPU-minutes | pick |
| --- | --- | --- | --- | --- | --- |
| output | inverter pMOS, pull-up pMOS | 15 | 52 | 0.9 | 0.97, 0.70 |
| pull-down | stack, inverter nMOS, pass nMOS, inverter pMOS | 108 | 238 | 5.6 | 0.58, 0.50, 0.30, 0.75 |
| output refit | inverter pMOS, pull-up pMOS | 18 | 58 | 1.0 | 0.97, 0.97 |
| keeper | keeper width and length | 12 | 46 | 0.7 | 0.30/0.50 |

The sweep took 394 runs and 8.3 CPU-minutes of ngspice, 3 min 25 s of wall time on 4 workers, and 13.2 CPU-minutes of user and system time for the whole command. build/sizing/sweep.txt holds every stage's table after `sizing.py sweep --output build/sizing/sweep.txt`.

- The layout draws the output stack as one finger of at most 0.58 um. An earlier sweep of this tool that also offered two fingers (1.16 um) picked them, with a worst ratio of 1.054 against 1.065 and stack arcs of 471 and 476 ps cold against about 780. A second finger needs another arrangement of the cell, about two sites wider, and it still misses xor_cold_delay, so we kept one finger and the eight-site cell.
- The keeper stage ranks a 1.00 um keeper best by ratio (1.060), but it needs a ninth site, and the 0.50 um keeper is within 0.01 of it. A first one-finger sweep, with a tolerance of 0.005 and the keeper's length standing in for the site count, took the 1.00 um keeper and its ninth site for 0.005 of ratio. We then set the tolerance to 0.01 and the area to layout.py's site count, and ran the sweep above.
- A smaller inverter nMOS lowers the worst ratio, but it slows X falling as A or B falls to over twice the kit's at 0.30 um. The bound of 1.30 keeps it at 0.50 um.
- A larger inverter pMOS speeds X rising and slows the stack arcs, which it fights until the keeper lifts xn. The sweep takes 0.97 um, so every rise arc is faster than the kit's.

## Rows at the chosen sizes

`sizing.py check` ran the rows over seeds 1 to 30 at each corner and temperature that the rows name, first on the schematic and then with `--extracted` on the netlists that `signoff extract signoff/ebpcell.toml ebp_xor2_1 sg13g2_xor2_1 sg13g2_inv_1` wrote from the layout. The worst sample of each row is below.

| row | runs | limit | schematic | extracted |
| --- | --- | --- | --- | --- |
| xn_high | 120 | at least 0.95 VDD | 0.9999 VDD, sf 1.08 V 125 C, seed 29 | 0.9999 VDD, sf 1.08 V 125 C, seed 19 |
| xn_write | 240 | at most 1 ns | 0.216 ns, sf 1.08 V -40 C, seed 28 | 0.230 ns, ss 1.08 V -40 C, seed 11 |
| static_ratio | 10 | at most 2 | 1.013, ss 1.08 V 125 C | 1.014, ss 1.08 V 125 C |

xn_write includes a write from a long-held A = B = 1 into 300 fF on X, where X rises slowly and the keeper stays on, so a pass device must overpower the keeper by itself. In an earlier sweep a 0.30/0.25 um keeper failed the screen there, with 0.505 ns at sf, 1.08 V, 125 C against 0.5 ns. In the extracted check's worst sample (ss, 1.08 V, -40 C, seed 11) the writes after A = B = 0 took 230 and 206 ps, against 182 and 167 ps after A = B = 1, so the history matters as the review found.

## Cold and hot arcs

Delays are in ps from 50 % of the input to 50 % of X, at ss and 1.08 V, with 0.3294 ns ramps into 64.8 fF, from benches/xor_cold.sp in the extracted check.

| arc | X | ours -40 C | ours 125 C | ours cold/hot | kit -40 C | kit 125 C | kit cold/hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A rise, B = 0 | rise | 678 | 666 | 1.017 | 834 | 811 | 1.029 |
| A fall, B = 0 | fall | 644 | 627 | 1.026 | 507 | 484 | 1.047 |
| A rise, B = 1 | fall | 770 | 725 | 1.062 | 627 | 618 | 1.014 |
| A fall, B = 1 | rise | 664 | 650 | 1.021 | 792 | 770 | 1.028 |
| B rise, A = 0 | rise | 661 | 644 | 1.025 | 829 | 803 | 1.033 |
| B fall, A = 0 | fall | 631 | 619 | 1.019 | 504 | 486 | 1.036 |
| B rise, A = 1 | fall | 779 | 737 | 1.058 | 623 | 617 | 1.010 |
| B fall, A = 1 | rise | 676 | 666 | 1.016 | 783 | 761 | 1.029 |

The stack arcs were 1.129 and 1.143 at the sizes drawn before, and are 1.062 and 1.058 now. Every other arc is below the kit cell's ratio for the same arc. xor_cold_delay still fails if the slow Liberty equals the 125 C simulation, by up to 6.2 % on A rising with B = 1.

## Probe

X falls as B rises with A = 1, with sg13g2_inv_1 drivers and 3 fF plus sg13g2_inv_1 on X, from benches/xor_probe.sp in the same two checks.

| corner | ebp_xor2_1 ps, schematic | sg13g2_xor2_1 ps, schematic | ebp_xor2_1 ps, extracted | sg13g2_xor2_1 ps, extracted |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 82 | 66 | 79 | 60 |
| ss, 1.08 V, 125 C | 134 | 107 | 130 | 97 |
| sf, 1.08 V, -40 C | 128 | 92 | 124 | 83 |
| ss, 1.08 V, -40 C | 125 | 104 | 122 | 95 |

## Bench cost

The extracted check ran each row deck at about 0.5 s (xor_high), 1.0 s (xor_write) and 0.25 s (xor_static) of CPU per run, so the three rows take about 5 CPU-minutes over their 370 runs.
