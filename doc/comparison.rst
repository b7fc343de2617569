Comparison with the kit's cells
===============================

We set each of our cells beside the kit cells that it stands in for, so that area, speed, input load and power can be read side by side.

.. list-table::
   :header-rows: 1

   * - Our cell
     - Kit cell
     - Function
   * - ebp_xor2_1
     - sg13g2_xor2_1
     - X = A ^ B
   * - ebp_mux2_1
     - sg13g2_mux2_1
     - X = (S & A1) | (!S & A0)
   * - ebp_ser2_1
     - sg13g2_mux2_1 into sg13g2_dfrbpq_1, and sg13g2_sdfrbpq_1 for reference
     - Q <= S ? D1 : D0 on the rising edge of CLK
   * - ebp_xdfrbpq_1
     - sg13g2_xor2_1 into sg13g2_dfrbpq_1
     - Q <= A ^ B on the rising edge of CLK, cleared while RESET_B is low

Method
------

Both sides of a pair go through the same benches, so that a difference in the table is a difference in the cells.

- Each side is the netlist that ``signoff extract`` writes from its layout, so both carry their wiring capacitance.
- The kit cells have our pin names, so our cell definition serves both sides, and the characteriser builds the same decks for each.
- All decks of both pairs run in one run of the runner, with the same models, corner, edges, thresholds and measures.
- Only the decks at the reported load run. The arcs that move no output run at the smallest load, as in the characteriser, and the leakage deck runs once per cell.

Each figure is read from those runs as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is read
   * - Area
     - SIZE of the cell's macro, from our LEF and from the kit's LEF
   * - Delay, X rising and X falling
     - input at half VDD to X at half VDD, the largest over input pins and side states
   * - Input capacitance
     - charge from the input's source over the edge divided by VDD, averaged over the seven slews, then the largest over side states and both edges
   * - Leakage
     - power from every source at the operating point, averaged over the input states
   * - Switching energy
     - energy from VDD over the X rise and the X fall, each less leakage and the load's share, summed, then averaged over the side states in which the pin moves X

For an arc that moves X, the input charge is read at the reported load, where the characteriser reads it at its smallest load. The two agree where an input drives only gates. For ebp_xor2_1 the charge grows with the load, so its figure here lies above the one in our Liberty.

Method for ebp_ser2_1
---------------------

ebp_ser2_1 replaces sg13g2_mux2_1 driving the D of sg13g2_dfrbpq_1, and the plan's targets for the slice (Double-height slices, Targets, stated before the first layout) compare it with that pair. We also set it beside the kit's own multiplexer flip-flop, sg13g2_sdfrbpq_1, which stores SCE ? SCD : D. Both kit flip-flops run with RESET_B high.

- All three sides are the netlists that ``signoff extract`` writes, the kit cells included.
- benches/ser_kit_wrappers.spice gives the pair and sg13g2_sdfrbpq_1 the pins of ebp_ser2_1. S drives SCE, D1 drives SCD and D0 drives D.
- python -m char.compare_slice runs the sizing benches of ebp_ser2_1 (benches/ser_clock.sp, ser_timing.sp and ser_kit_timing.sp) and the sizing tool's setup and hold search on the extracted netlists. It runs ser_clock.sp and ser_timing.sp once more with sg13g2_sdfrbpq_1 in place of ebp_ser2_1.
- benches/ser_energy.sp and benches/ser_leakage.sp hold all three sides, each on a supply of its own.
- Every deck goes through one runner in one command, at the typical corner, with 0.0966 ns ramps and 0.0234 pF on Q.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is read
   * - Area
     - SIZE of the macro in the LEF, the sum of both cells for the pair. The target is the width goal of the limits file, 12 sites, times the 7.56 um height of ebp_dh.
   * - CLK to Q
     - CLK at half VDD to Q at half VDD, with the data long settled, through D0 with S = 0 (D with SCE low). The pair's is that of sg13g2_dfrbpq_1.
   * - Setup + CLK to Q
     - setup is the least data-to-clock time, 50 % to 50 %, at which Q is right and CLK to Q is at most 10 % over its settled value, found by bisection to under 1 ps. CLK to Q of the edge of Q is added, and each pin and edge keeps the largest value over its side states. The pair's path is the multiplexer's delay for the same pin, edge and side state, plus the setup of sg13g2_dfrbpq_1 on D for the edge that D sees, plus its CLK to Q.
   * - Hold
     - found as setup is, from the other side. The pair's figure is the hold of sg13g2_dfrbpq_1 on D for the edge that D sees, the larger of the two for S, and the target adds 0.02 ns to it.
   * - CLK capacitance
     - charge from CLK's source from the start of its ramp to 0.5 ns after its middle, over VDD
   * - CLK internal energy per cycle
     - energy from the cell's supply over 2 ns that hold one rise and one fall of CLK, with the data and Q still, the larger of the runs holding 0 and 1
   * - Leakage
     - power from the cell's supply in each of the eight states of D0, D1 and S, with CLK low and with CLK high and Q as stored, averaged over the 16 readings

The D pin of sg13g2_dfrbpq_1 sees the multiplexer's output, so a pin of the pair holds for less than the flip-flop's D by the multiplexer's delay. The pair's hold column follows the target and leaves that delay out.

The energy windows keep leakage in. It is under 2 aJ over 2 ns, below 0.01 % of every figure.

Leakage needs the states to settle. The middle node of a stack whose two devices are both off charges through them for microseconds, and in a probe on the schematics the supply current 1 us after an edge lay 1 % to 10 % above the one 8 us after it. ser_leakage.sp therefore walks the states in time with 32 us per reading and reads each state 16 us and 32 us after the edge that set it. The run fails unless the two reads agree within 3 % and Q holds the level stored. A DC sweep of the same walk, which has no such tail, left Q wrong in several states. The trapezoidal rule rang at the walk's long time steps, so the bench uses Gear integration.

Method for ebp_xdfrbpq_1
------------------------

ebp_xdfrbpq_1 replaces sg13g2_xor2_1 driving the D of sg13g2_dfrbpq_1, and the plan's targets for the slice (Double-height slices, Targets, stated before the first layout) compare it with that pair. The method is that of ebp_ser2_1, with the slice's own benches.

- Both sides are the netlists that ``signoff extract`` writes, the kit cells included.
- python -m char.compare_xdff runs the sizing benches of ebp_xdfrbpq_1 (benches/xdff_clock.sp and xdff_timing.sp) and benches/ser_kit_timing.sp for sg13g2_dfrbpq_1 on D, with the first slice's setup and hold search.
- benches/xdff_recovery.sp and xdff_kit_recovery.sp time the release of RESET_B on ebp_xdfrbpq_1 and on sg13g2_dfrbpq_1 with the same search.
- benches/xdff_leakage.sp holds ebp_xdfrbpq_1 and the pair of benches/xdff_kit_wrappers.spice, each on a supply of its own.
- Every deck goes through one runner in one command, at the typical corner, with 0.0966 ns ramps and 0.0234 pF on Q.

The figures that are read otherwise than for ebp_ser2_1 are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is read
   * - Area
     - SIZE of the macro in the LEF, the sum of both cells for the pair. The target is the width goal of the limits file, 14 sites, times the 7.56 um height of ebp_dh.
   * - CLK to Q
     - through A with B = 0 and RESET_B high. The pair's is that of sg13g2_dfrbpq_1.
   * - Setup + CLK to Q
     - found as for ebp_ser2_1, the largest over the level of the other pin. The pair's path is sg13g2_xor2_1's delay for the same pin, edge and level of the other pin, plus the setup of sg13g2_dfrbpq_1 on D for the edge that D sees, plus its CLK to Q.
   * - Hold
     - found as setup is, from the other side. Each pin moves D both ways, so the pair's figure is the larger of the two holds of sg13g2_dfrbpq_1 on D, and the target adds 0.02 ns to it.
   * - CLK internal energy per cycle
     - energy from the cell's supply in xdff_clock.sp over 2 ns that hold one rise and one fall of CLK, with the data and Q still, the larger of the cells holding 0 and 1. The pair's figure is that of sg13g2_dfrbpq_1 alone, since the XOR's inputs are still.
   * - RESET_B to Q, Q falling
     - RESET_B at half VDD to Q at half VDD after a CLK rise stored 1, with RESET_B falling while CLK is high and while CLK is low, the slower of the two
   * - Recovery, RESET_B rising
     - the least time from RESET_B rising to the CLK rise, 50 % to 50 %, at which that rise stores 1 with CLK to Q at most 10 % over its settled value, searched as setup is. RESET_B falls while CLK is high after a rise that stored 1.
   * - Leakage
     - power from the cell's supply in each of the four states of A and B, with CLK low and with CLK high, RESET_B high and Q as stored, averaged over the 8 readings. The walk and its checks are those of ser_leakage.sp.

The plan sets no target for RESET_B to Q or for recovery, so those rows stand beside the kit's without one.

Results
-------

.. BEGIN char.compare
.. Generated by python -m char.compare from the run named below. Edit outside these markers only.

The figures come from ``python -m char.compare --out doc/comparison.rst --run build/compare``, run folder ``build/compare``, at typ_1p20V_25C (tt, 1.2 V, 25 C), with an input slew of 0.0966 ns and a load of 0.0234 pF.

.. list-table:: ebp_xor2_1 beside sg13g2_xor2_1
   :header-rows: 1

   * - Figure
     - Unit
     - ebp_xor2_1
     - sg13g2_xor2_1
     - Ratio
   * - Area
     - µm²
     - 14.52
     - 14.52
     - 1.00
   * - Delay, X rising
     - ns
     - 0.218
     - 0.2326
     - 0.94
   * - Delay, X falling
     - ns
     - 0.2052
     - 0.1678
     - 1.22
   * - Input capacitance, A
     - pF
     - 0.01272
     - 0.004891
     - 2.60
   * - Input capacitance, B
     - pF
     - 0.01234
     - 0.004654
     - 2.65
   * - Leakage
     - pW
     - 114.8
     - 166.9
     - 0.69
   * - Switching energy, A
     - pJ
     - 0.01781
     - 0.01153
     - 1.54
   * - Switching energy, B
     - pJ
     - 0.01725
     - 0.01074
     - 1.61

.. list-table:: ebp_mux2_1 beside sg13g2_mux2_1
   :header-rows: 1

   * - Figure
     - Unit
     - ebp_mux2_1
     - sg13g2_mux2_1
     - Ratio
   * - Area
     - µm²
     - 16.33
     - 18.14
     - 0.90
   * - Delay, X rising
     - ns
     - 0.2015
     - 0.2167
     - 0.93
   * - Delay, X falling
     - ns
     - 0.1952
     - 0.2356
     - 0.83
   * - Input capacitance, A0
     - pF
     - 0.008274
     - 0.003115
     - 2.66
   * - Input capacitance, A1
     - pF
     - 0.007443
     - 0.004144
     - 1.80
   * - Input capacitance, S
     - pF
     - 0.005685
     - 0.00518
     - 1.10
   * - Leakage
     - pW
     - 191.9
     - 224.5
     - 0.85
   * - Switching energy, A0
     - pJ
     - 0.01004
     - 0.01649
     - 0.61
   * - Switching energy, A1
     - pJ
     - 0.01004
     - 0.01687
     - 0.59
   * - Switching energy, S
     - pJ
     - 0.01565
     - 0.02558
     - 0.61

.. END char.compare

.. BEGIN char.compare_slice
.. Generated by python -m char.compare_slice from the run named below. Edit outside these markers only.

The figures come from ``python -m char.compare_slice --out doc/comparison.rst --run build/compare_slice``, run folder ``build/compare_slice``, at typ_1p20V_25C (tt, 1.2 V, 25 C), with a slew of 0.0966 ns on every input and a load of 0.0234 pF on Q, in 40 ngspice runs that took 6.8 CPU-minutes.

.. list-table:: ebp_ser2_1 beside sg13g2_mux2_1 + sg13g2_dfrbpq_1 and sg13g2_sdfrbpq_1
   :header-rows: 1

   * - Figure
     - Unit
     - ebp_ser2_1
     - sg13g2_mux2_1 + sg13g2_dfrbpq_1
     - sg13g2_sdfrbpq_1
     - Target for ebp_ser2_1
     - Met
   * - Area
     - µm²
     - 50.8
     - 67.13
     - 63.5
     - at most 43.55
     - no
   * - CLK to Q, Q rising
     - ns
     - 0.2526
     - 0.2321
     - 0.2718
     - at most 0.2553
     - yes
   * - CLK to Q, Q falling
     - ns
     - 0.262
     - 0.2328
     - 0.2776
     - at most 0.256
     - no
   * - Setup + CLK to Q, D0 rising
     - ns
     - 0.4097
     - 0.5622
     - 0.4991
     - at most 0.5622
     - yes
   * - Setup + CLK to Q, D0 falling
     - ns
     - 0.4683
     - 0.5672
     - 0.5112
     - at most 0.5672
     - yes
   * - Setup + CLK to Q, D1 rising
     - ns
     - 0.4026
     - 0.5651
     - 0.5007
     - at most 0.5651
     - yes
   * - Setup + CLK to Q, D1 falling
     - ns
     - 0.4644
     - 0.5729
     - 0.5175
     - at most 0.5729
     - yes
   * - Setup + CLK to Q, S rising
     - ns
     - 0.4362
     - 0.6128
     - 0.5573
     - at most 0.6128
     - yes
   * - Setup + CLK to Q, S falling
     - ns
     - 0.4401
     - 0.6058
     - 0.5437
     - at most 0.6058
     - yes
   * - Hold, D0 rising
     - ns
     - -0.1109
     - -0.05234
     - -0.1492
     - at most -0.03234
     - yes
   * - Hold, D0 falling
     - ns
     - -0.1023
     - -0.05
     - -0.1508
     - at most -0.03
     - yes
   * - Hold, D1 rising
     - ns
     - -0.1047
     - -0.05234
     - -0.1516
     - at most -0.03234
     - yes
   * - Hold, D1 falling
     - ns
     - -0.1
     - -0.05
     - -0.1547
     - at most -0.03
     - yes
   * - Hold, S rising
     - ns
     - -0.07266
     - -0.05
     - -0.1484
     - at most -0.03
     - yes
   * - Hold, S falling
     - ns
     - -0.07578
     - -0.05
     - -0.1508
     - at most -0.03
     - yes
   * - CLK capacitance, CLK rising
     - pF
     - 0.001946
     - 0.003315
     - 0.003585
     - at most 0.003315
     - yes
   * - CLK capacitance, CLK falling
     - pF
     - 0.001947
     - 0.003253
     - 0.003478
     - at most 0.003253
     - yes
   * - CLK internal energy per cycle
     - pJ
     - 0.0161
     - 0.02147
     - 0.02186
     - at most 0.02147
     - yes
   * - Leakage
     - pW
     - 269.9
     - 652
     - 594.3
     - 
     - 

.. END char.compare_slice

.. BEGIN char.compare_xdff
.. Generated by python -m char.compare_xdff from the run named below. Edit outside these markers only.

The figures come from ``python -m char.compare_xdff --out doc/comparison.rst --run build/compare_xdff --workers 3``, run folder ``build/compare_xdff``, at typ_1p20V_25C (tt, 1.2 V, 25 C), with a slew of 0.0966 ns on every input and a load of 0.0234 pF on Q, in 50 ngspice runs that took 3.4 CPU-minutes.

.. list-table:: ebp_xdfrbpq_1 beside sg13g2_xor2_1 + sg13g2_dfrbpq_1
   :header-rows: 1

   * - Figure
     - Unit
     - ebp_xdfrbpq_1
     - sg13g2_xor2_1 + sg13g2_dfrbpq_1
     - Target for ebp_xdfrbpq_1
     - Met
   * - Area
     - µm²
     - 58.06
     - 63.5
     - at most 50.8
     - no
   * - CLK to Q, Q rising
     - ns
     - 0.2604
     - 0.2321
     - at most 0.2553
     - no
   * - CLK to Q, Q falling
     - ns
     - 0.2575
     - 0.2328
     - at most 0.256
     - no
   * - Setup + CLK to Q, A rising
     - ns
     - 0.4653
     - 0.6217
     - at most 0.6217
     - yes
   * - Setup + CLK to Q, A falling
     - ns
     - 0.4606
     - 0.5951
     - at most 0.5951
     - yes
   * - Setup + CLK to Q, B rising
     - ns
     - 0.5348
     - 0.6207
     - at most 0.6207
     - yes
   * - Setup + CLK to Q, B falling
     - ns
     - 0.5223
     - 0.589
     - at most 0.589
     - yes
   * - Hold, A rising
     - ns
     - -0.08516
     - -0.05
     - at most -0.03
     - yes
   * - Hold, A falling
     - ns
     - -0.08047
     - -0.05
     - at most -0.03
     - yes
   * - Hold, B rising
     - ns
     - -0.125
     - -0.05
     - at most -0.03
     - yes
   * - Hold, B falling
     - ns
     - -0.1352
     - -0.05
     - at most -0.03
     - yes
   * - CLK capacitance, CLK rising
     - pF
     - 0.002084
     - 0.003315
     - at most 0.003315
     - yes
   * - CLK capacitance, CLK falling
     - pF
     - 0.002084
     - 0.003253
     - at most 0.003253
     - yes
   * - RESET_B to Q, Q falling
     - ns
     - 0.2334
     - 0.2992
     - 
     - 
   * - Recovery, RESET_B rising
     - ns
     - -0.1
     - 0.1602
     - 
     - 
   * - CLK internal energy per cycle
     - pJ
     - 0.01575
     - 0.02146
     - at most 0.02146
     - yes
   * - Leakage
     - pW
     - 345.3
     - 616.8
     - 
     - 

.. END char.compare_xdff

What the figures show
---------------------

- ebp_xor2_1 takes the same area as sg13g2_xor2_1. X rises a little sooner and falls about a fifth later.
- The inputs of ebp_xor2_1 drive its pass devices, so a falling A or B with the other input high carries the charge of the pass node. This more than doubles the input capacitance and grows with the input slew, so part of it is conduction rather than gate load.
- ebp_mux2_1 is a tenth smaller than sg13g2_mux2_1 and faster on both edges. Its data inputs load the driver about twice as much as the kit's, while S loads it about as much.
- ebp_xor2_1 and ebp_mux2_1 leak less than the kit's cells.
- The switching energy counts only what VDD delivers. Our pass inputs take charge from the driving cell, which shows in the input capacitance and costs the driver about C V² per cycle. Counted that way, A0 and A1 of the mux cost within a tenth of the kit's, S keeps most of its saving, and the XOR costs more than the kit's.

ebp_ser2_1 meets 16 of the plan's 18 targets on the extracted cells. The two it misses stand in signoff/pending.

- It takes 0.76 of the pair's area and 0.80 of sg13g2_sdfrbpq_1's, but 50.80 um² is over the width goal of 12 sites (43.55 um²).
- CLK to Q is 1.088 times that of sg13g2_dfrbpq_1 with Q rising, within the bound of 1.1, and 1.126 times with Q falling, which misses it by 6.0 ps. The schematic gave 243.9 ps with Q falling in the same bench (Sizing of ebp_ser2_1, Figures at the chosen widths), so the drawn cell's wiring takes 18 ps.
- Every data pin's setup plus CLK to Q lies 99 to 177 ps under the pair's path, and 43 to 121 ps under sg13g2_sdfrbpq_1's. The closest is D0 falling. The pair's multiplexer drives 0.0234 pF here, and the sizing report found it 66 to 74 ps faster driving only a D pin (Sizing of ebp_ser2_1, Limits of these figures), which would still leave every path of ours about 25 ps or more under the pair's.
- Every hold is at least 42 ps under its bound, and sg13g2_sdfrbpq_1 holds for less than either.
- CLK takes 0.59 to 0.60 of sg13g2_dfrbpq_1's charge, and a CLK cycle with the data still takes 0.75 of its energy.
- ebp_ser2_1 leaks 0.41 times as much as the pair.

ebp_xdfrbpq_1 meets 11 of the plan's 14 targets on the extracted cells. The three it misses stand in signoff/pending.

- It takes 0.91 of the pair's area, but 58.06 um² (16 sites) is over the width goal of 14 sites (50.80 um²).
- CLK to Q is 1.122 times that of sg13g2_dfrbpq_1 with Q rising and 1.106 times with Q falling, over the bound of 1.1 by 5.1 ps and 1.4 ps. The schematic gave 259.1 ps rising and 244.0 ps falling in the same bench (Sizing of ebp_xdfrbpq_1, Figures at the chosen widths), so the drawn cell's wiring costs 13.5 ps on the falling edge and little on the rising one. On the rising edge most of the miss comes from the kit's side, where the extracted sg13g2_dfrbpq_1 reads 232.1 ps against the 245.0 ps of the kit's own netlist in the sizing run.
- Every data pin's setup plus CLK to Q lies 67 to 156 ps under the pair's path. The closest is B falling, since B passes through two inverters before the TGs.
- Every hold is at least 50 ps under its bound.
- CLK takes 0.63 to 0.64 of sg13g2_dfrbpq_1's charge, and a CLK cycle with the data still takes 0.73 of its energy.
- RESET_B clears Q in 0.78 of the kit flip-flop's time, each taken at its slower CLK phase.
- The recovery of ebp_xdfrbpq_1 is negative. RESET_B may rise up to 0.100 ns after the CLK rise and that rise still stores 1 within the CLK to Q allowance, where sg13g2_dfrbpq_1 needs RESET_B high 0.160 ns before the rise. Our typical Liberty gives -0.088 ns at its fastest slews. A sweep of xdff_recovery.sp from -0.2 to 0.2 ns in 20 ps steps, run once on the same netlists and not part of char.compare_xdff, found that a release up to 0.18 ns after the rise still sets Q to 1 late, and one 0.20 ns after it leaves Q at 0. That window is the removal of RESET_B, which the Liberty carries (0.162 ns at its fastest slews) and which this comparison does not measure.
- ebp_xdfrbpq_1 leaks 0.56 times as much as the pair.

Check against the kit's Liberty
-------------------------------

The kit's typical Liberty (sg13g2_stdcell, typ_1p20V_25C) at the same slew and load serves as a check of the benches on the kit's side.

- For sg13g2_xor2_1 with A switching and B low, the Liberty gives a cell_rise of 0.2418 ns and a cell_fall of 0.1791 ns. Over every arc of both kit cells, our benches read the delays 1 % to 10 % below the kit's Liberty.
- Our benches read the kit's leakage about a tenth below its Liberty.
- The Liberty gives pin capacitances of 5.75 fF for A and 5.14 fF for B of sg13g2_xor2_1, a tenth to a sixth above our reading. For sg13g2_mux2_1 it gives 2.88 fF for A1, which lies near the states in which A1 does not move X, where we take the largest state.
- The kit's Liberty books part of the energy of S on S's own pin, so its output tables hold less than our switching energy of S.

For the kit flip-flops of the ebp_ser2_1 comparison the Liberty gives these figures.

- CLK to Q of sg13g2_dfrbpq_1 is 0.2596 ns with Q rising and 0.2468 ns with Q falling. Our benches read it 11 % and 6 % below.
- sg13g2_dfrbpq_1 has CLK capacitances of 2.97 fF rising and 2.54 fF falling, under our 3.32 and 3.25 fF. Our window also counts the charge that the clock inverter's gate takes back through its drain (Sizing of ebp_ser2_1, Figures at the chosen widths).
- With D and Q high, the Liberty books 21.4 fJ per CLK cycle (rise_power plus fall_power) on CLK of sg13g2_sdfrbpq_1 with SCE low, beside our 21.9 fJ. For sg13g2_dfrbpq_1 it books 31.4 fJ, where our bench reads 21.5 fJ. Its fall_power there is twice its rise_power, while the two are equal for sg13g2_sdfrbpq_1. A separate deck of pulse sources over three cycles (tests/cases/compare_slice/clk_energy.sp) agrees with ser_energy.sp within 0.3 % on the schematics.
- The Liberty's leakage is 756.9 pW for the pair (510.5 and 246.3 pW) and 720.8 pW for sg13g2_sdfrbpq_1. Each is a mean over the Liberty's own list of states, which for both flip-flops includes RESET_B low. Our benches read 14 % and 18 % below it.
