Design review
=============

We keep here each finding of the design review of the first plan and of its second review, with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it.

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
     - .ci/run prints wall and CPU minutes per step; characteriser not built
   * - R3
     - one slowest side state is wrong for hold
     - high
     - every side state at every grid point, or `when` arcs
     - characteriser not built (plan:char:side_state_arcs)
   * - R4
     - PT XNOR node fails slow and cold
     - high
     - skewed inverter and keeper, sized by cells/ebp_xor2_1/sizing
     - spec rows not built (plan:spec:xn_high, xn_write, static_current)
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
   * - 6.1
     - xn_high starts from A = B = 0 and has no mismatch or skewed corner
     - high
     - start from A != B, mismatch in ss and sf at 1.08 V, -40 C and 125 C
     - plan:spec:xn_high, plan:spec:xn_write; the sizing sweep saw samples stuck at 0.54 VDD
   * - 6.2
     - no timing limit at ss, 1.08 V, -40 C
     - high
     - a row against the slow Liberty's delay
     - plan:spec:xor_cold_delay
   * - 6.3
     - largest delay over side states hides hold
     - high
     - one `when` arc per side state
     - plan:char:side_state_arcs
