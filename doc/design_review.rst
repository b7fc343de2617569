Design review
=============

We keep here each finding of the design review of the first plan, of its second review and of the review of the nine-transistor XOR, with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it.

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
     - ebp_xdfrbpq_1 not built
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
