Design review
=============

We keep here each finding of the design review of the first plan, of its second review, of the review of the nine-transistor XOR, of the review of the double-height slices, of the review of Metal2 jumpers across the VDD rail and of faults found in the Liberty, with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Yosys extract maps none of the slices
     - high
     - our own Yosys pass before mapping, serialiser rotates
     - proof block, not built (signoff/pending plan:block:prbs7_ser4-ebp)
   * - R2
     - characterisation and CI over budget
     - high
     - multi-edge stimulus, 3 x 3 constraint grids, per-step budget
     - .ci/run prints wall and CPU minutes per step and the characterisation's CPU minutes per corner; constraint grids wait for the first sequential cell
   * - R3
     - one slowest side state is wrong for hold
     - high
     - every side state at every grid point, or `when` arcs
     - char/ simulates every side state, and signoff's arcs check holds each `when` arc to its own state
   * - R4
     - PT XNOR node fails slow and cold
     - high
     - keeper and restoring inverter, then the output stack of S4, sized by cells/ebp_xor2_1/sizing
     - spec rows xn_high, xn_write and static_current
   * - R5
     - slice XOR took inputs on diffusion
     - medium
     - full-swing TG XOR in the slices
     - signoff's lvs of ebp_xdfrbpq_1 against its schematic, whose two TGs pass the outputs of the two B inverters to node x
   * - R6
     - area target from a wrong base
     - medium
     - target restated from synthesis
     - plan:goal:prbs7_ser4
   * - R7
     - both proof variants wrote one folder
     - medium
     - name = "prbs7_ser4-$variant"
     - proof block not built
   * - R8
     - first load after reset depended on the start state
     - medium
     - counter reset by rst_n
     - proof block not built
   * - S1 (second review, case 1)
     - xn_high started from A = B = 0, where xn is already high, and had no mismatch or skewed corner
     - high
     - start from A != B, 30 mismatch samples in ss and sf at 1.08 V, -40 C and 125 C, and xn_write also in fs at 1.08 V and ff at 1.32 V
     - spec rows xn_high (benches/xor_high.sp) and xn_write (benches/xor_write.sp)
   * - S2 (second review, case 2)
     - no timing limit at ss, 1.08 V, -40 C, where the XOR is slowest
     - high
     - row xor_cold_delay against the slow Liberty at 0.3294 ns and 64.8 fF
     - spec row xor_cold_delay (benches/xor_cold.sp against lib/ebpcell_slow_1p08V_125C.lib), missed and pending with its values
   * - S3 (second review, case 3)
     - the largest delay over side states hides hold violations
     - high
     - arcs whose side states differ by more than 5 % get one `when` arc each
     - char/liberty.py, whose XOR arcs are one `when` arc per state beside a non-unate default, and signoff's arcs check
   * - S4
     - the six-transistor module cannot make X fall in time at ss, 1.08 V, -40 C at any size
     - high
     - an nMOS series stack from X to VSS gated by A and B, nine transistors
     - benches/xor_probe.sp beside sg13g2_xor2_1, spec rows xn_high and xn_write, cells/ebp_xor2_1/sizing
   * - S5
     - xor_cold_delay is hard by nature, with the stack arcs slower cold than hot
     - high
     - none to the row; the sizing aims at it and a miss stays pending with its measured values
     - benches/xor_cold.sp, the cold and hot table of the sizing report, signoff/pending
   * - S6
     - static current read 5 ns after an edge saw the stack's middle node still charging
     - medium
     - operating point in each input state, with sg13g2_xor2_1 in the same deck as the reference
     - spec row static_current (benches/xor_static.sp)
   * - T1
     - with a NAND2 in the forward stage of both latches of ebp_xdfrbpq_1, RESET_B low with CLK high opened the slave to the master's 1, so Q rose on the release of reset with no clock edge
     - high
     - the master's NAND2 is its clocked feedback and the slave's NAND2 its forward stage, so Q is 0 for any CLK and stays 0 when RESET_B is released with CLK high
     - spec row slice_reset, worst 0.0020 VDD at slow_1p08V_125C against 0.1, and signoff's logic check on ebp_xdfrbpq_1
   * - T2
     - the row split left 20 T (ebp_ser2_1) and 24 T (ebp_xdfrbpq_1) in the lower row and the upper row 40 % empty, so neither slice could meet its width goal
     - high
     - rows balanced by transistor count, with each crossing of the VDD rail counted as a poly track
     - the [[goal]] on ebp_ser2_1.width_um in the specification, at most 5.76 um. The drawn cell has 14 T in the lower row and 18 T in the upper row and measures 6.72 um in signoff's goals check, so the goal stands open (signoff/pending ebpcell:goals:ebp_ser2_1.width_um). The goal of ebp_xdfrbpq_1, at most 6.72 um, stands open at 7.68 um (signoff/pending ebpcell:goals:ebp_xdfrbpq_1.width_um)
   * - T3
     - constraint characterisation took about 140 CPU-minutes on 4 x 4 grids with 10-step searches at 3 corners
     - high
     - 3 x 3 grids on the kit's constraint points 0.0186, 0.51636 and 2.5074 ns, each search bracketed from the neighbouring point, and a budget of 40 CPU-minutes for the first release, measured on the first slice
     - .ci/run prints the characterisation's CPU minutes per corner and each cell's ngspice share. Only one case of each table is searched at a grid point and the others are tried once at its answer, and every ngspice run has one thread. ebp_ser2_1 alone then took 18.3 to 18.5 ngspice CPU-minutes per corner, so the budget is still missed and stands in signoff/pending (plan:budget:characterisation)
   * - T4
     - at 15 and 16 sites the slices save 6.7 to 10.7 % of the proof block's cell area, short of its 15 % target
     - medium
     - width goals of 12 sites for ebp_ser2_1 and 14 for ebp_xdfrbpq_1, as dense as the kit's densest cells, with the target kept at 15 %
     - the width goals of T2, and study/compare.py on both proof variants, not built (plan:goal:prbs7_ser4)
   * - T5
     - B of ebp_xdfrbpq_1 and S of ebp_ser2_1 entered on diffusion. STA holds such a pin static, so the delay that its driver added to the other inputs' paths went unseen
     - medium
     - every slice pin drives gates only, with inverters on D0, D1 and S of ebp_ser2_1 and two inverters on B of ebp_xdfrbpq_1
     - signoff's lvs of ebp_ser2_1 and ebp_xdfrbpq_1 against their schematics, which have inverters on S, D0 and D1 and two on B, and signoff's arcs on every pin of their Liberty
   * - U1
     - a Metal2 jumper across the VDD rail of a double-height cell is shorted to VDD wherever a TopMetal1 strap crosses that rail. The platform's via stack there has a Metal2 pad over the strap's width and 0.145 um either side of the rail, and a stand-in placed at x = 66.72 um in the tour's core put its jumper at 69.50 to 69.70 um, inside the pad at 68.72 to 70.56 um. Placement, pdngen, detailed routing and check_drc reported nothing, because both shapes are fixed
     - high
     - the jumpers were withdrawn. No cell draws Metal2 across a rail, and rail crossings stay on gate poly under the VDD rail
     - ebpcell/lefgen.py refuses an OBS on any layer but Metal1, so a Metal2 shape stops `make lef`. tests/test_views.py tries the refusal with a GatPoly OBS (case obs_gatpoly of test_lef_step_refuses_what_it_cannot_pass); it has no Metal2 case
   * - U2
     - blocks/tour/abut.tcl and blocks/tour/placement.py took as neighbours only the cells with the same lower edge. With sg13g2_inv_1 at x = 30.24 um in row 0, sg13g2_inv_1 at 35.04 um in row 1 (MX) and a double-height cell at 40.32 um on rows 0 and 1, the abutment step slid the slice to 31.68 um, across the row 1 inverter, and check_placement reported DPL-0005 and DPL-0033. Nothing checked for a kit cell beside the slice in each of its two rows
     - high
     - both scripts take as a neighbour every cell whose rows overlap the moving cell's, and a cell slides by the smallest free gap over all its rows. In each row where a double-height cell then touches no kit cell, the abutment step slides the nearest kit cell of that row up to it, unless the kit cell already touches a row cell. placement.py requires each double-height cell in N and FS, on rows whose lower rail is VSS, beside a kit cell that is no filler in each of its two drawn rows, and fails on cells that overlap
     - tests/test_tour.py runs abut.tcl in OpenROAD on the tour's floorplan with the three-cell case and its mirror image, where the former script fails with DPL-0005 and DPL-0033, and judges the same placements with placement.py. The tour's ORFS run with ebp_dh rows and the slice waits for the Liberty of ebp_ser2_1 (signoff/pending ebpcell:routed:uses/ebp_ser2_1)
   * - U3
     - ebpcell/lefgen.py stops on an OBS layer other than Metal1, so a slice with a jumper would have stopped `make lef`, and with it the lef, routed and rebuilt checks
     - medium
     - none. With the jumpers withdrawn under U1, the refusal is what keeps Metal2 out of every cell
     - the lefgen test of U1
   * - L1
     - removal of ebp_xdfrbpq_1 at slow with a 2.5074 ns RESET_B slew read 0.513 ns, not 0.82 ns, as its search stopped mid-ramp
     - high
     - constraint runs last until the moving ramp ends, plus 1 ns
     - spec row removal_table
   * - L2
     - Liberty entries up to 12 % off: CLK to Q began off its rail, XOR edges before xn settled, holds stepped at 10 ps
     - high
     - settle and rail checks at each window, tighter ngspice tolerances on fast ramps
     - spec rows clock_to_q_table, xor_arc_table and hold_table
