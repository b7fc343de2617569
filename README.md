# ebpcell

ebpcell is a cell library for IHP SG13G2 built from pass-transistor and transmission-gate circuits. Its layouts are drawn by our own klayout.db PCells (library "EBP" in pcells/ebp/) and signed off by `signoff`.

## Set-up

We need the kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with venv, KLayout's Python module, Magic, Netgen, ngspice and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. Two commands do all set-up:

    make            # builds the library: GDS, LEF, extracted netlists, Liberty and Verilog under build/
    make check      # runs the tests and `signoff run signoff/ebpcell.toml`

Either command first makes build/venv, a venv that sees the system's packages and adds pytest (and KLayout's module from PyPI where the system lacks it), and the steps after it run in that venv.

After a change to a cell, `make update` copies the rebuilt LEF, Liberty and Verilog over the committed views in lef/, lib/ and verilog/. lef/ also holds ebpcell_sites.lef, which ebpcell/sites.py writes from the frame in pcells/ebp/frame.py.

## Cells

| cell | function | transistors | width um | kit cell | kit transistors | kit width um | larger |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ebp_xor2_1 | X = A ^ B | 9 | 3.84 | sg13g2_xor2_1 | 10 | 3.84 | neither |
| ebp_mux2_1 | X = S ? A1 : A0 | 10 | 4.32 | sg13g2_mux2_1 | 12 | 4.80 | the kit's |
| ebp_ser2_1 | Q <= S ? D1 : D0 on CLK rise | 32 | 6.72 on ebp_dh (50.80 um2) | sg13g2_mux2_1 + sg13g2_dfrbpq_1 | 44 | 17.76 on CoreSite (67.13 um2) | the kit pair |
| ebp_xdfrbpq_1 | Q <= A ^ B on CLK rise, RESET_B low clears Q | 36 | 7.68 on ebp_dh (58.06 um2) | sg13g2_xor2_1 + sg13g2_dfrbpq_1 | 42 | 16.80 on CoreSite (63.50 um2) | the kit pair |

ebp_xor2_1 is the pass-transistor XNOR of the hybrid full-adder paper's Module 1 with a restoring inverter and a keeper, plus a two-device nMOS stack from X to VSS that pulls X low when A = B = 1. cells/ebp_xor2_1/sizing holds the sweep that chose its sizes and a report of the runs.

ebp_ser2_1 (Q <= S ? D1 : D0 on CLK rise, no reset) is the first double-height slice: the inverters on S, D0 and D1, the select gates, the CLK inverters, a TG master-slave flip-flop with clocked feedback and the output inverter. Its schematic, definition, layout and sizing are in cells/ebp_ser2_1/, and the note Floorplan of ebp_ser2_1 there describes how the rows are used. Its Liberty, Verilog model and place in the tour are as for the other cells, with the flip-flop's tables described under Liberty.

ebp_xdfrbpq_1 (Q <= A ^ B on CLK rise, RESET_B low clears Q) is the second slice: an A inverter, two B inverters in series, two transmission gates steered by A that pass B' or B'' to node x, the CLK inverters, a master latch whose feedback is a clocked NAND2 on RESET_B, a slave latch whose forward stage is a NAND2 on RESET_B, and the output inverter. The master is forced only while CLK is high and the slave's NAND2 holds Q at 0 for either CLK level, so Q stays 0 when RESET_B is released with CLK high. Its files are in cells/ebp_xdfrbpq_1/, with the note Floorplan of ebp_xdfrbpq_1 and the sizing report.

Open items stand in signoff/pending.

### Cell definitions

Each cells/<cell>/cell.toml names the cell's pins, its Liberty functions and the kit cells that it is compared with. Functions are written as the kit's Liberty writes them, with `!`, `&`, `|`, `^` and parentheses, and a function that does not parse is refused.

| key | holds |
| --- | --- |
| cell | the cell's name, which is also its folder's |
| kit_cell | one kit cell, or a list of the kit cells that the cell stands for |
| inputs, supplies | pin names |
| [outputs] | each output's function of the inputs, or of IQ in a sequential cell |
| [ff] | next_state and clocked_on, and clear where the cell has an asynchronous clear, as in the kit's flip-flops |
| inner | internal nets that the characteriser reads at the start of each edge, as xn of ebp_xor2_1 |

A sequential cell has an [ff] table, and its outputs read the stored state IQ. clocked_on and clear are one input each, written `CLK` or `!RESET_B`, and next_state is a function of the inputs. ebp_ser2_1 has `kit_cell = ["sg13g2_mux2_1", "sg13g2_dfrbpq_1"]`, the pair that it replaces. char.compare takes only cells with one kit cell. The characteriser and the tour take sequential cells as described below.

## Abstracts and sites

ebpcell/lefgen.py writes each cell's LEF with Magic's `lef write` (scripts/lefgen.tcl). We keep the LEF in the kit's form, so that OpenROAD reads it as it reads sg13g2_stdcell.lef.

- Magic's `-nomaster` option leaves GatPoly out, so each PIN's PORT is Metal1 and the rest of the cell's Metal1 is OBS.
- Magic writes NOWIREEXTENSIONATPIN whatever it is told, and OpenROAD warns that the statement is obsolete, so lefgen.py drops that line.
- lefgen.py reads Magic's LEF back and fails on a line that it cannot place, on a PORT or OBS on any layer but Metal1, and on a SITE other than the one it asked for.

lefgen.py takes the site from the height of the cell's prBoundary (189/4) in the GDS, before Magic runs. Any other height fails the step.

| site | size um | defined in |
| --- | --- | --- |
| CoreSite | 0.48 x 3.78 | the kit's LEF |
| ebp_dh | 0.48 x 7.56 | lef/ebpcell_sites.lef |

## Using the library in an ORFS design

LEF, Liberty and Verilog are committed in lef/, lib/ and verilog/. GDS is not, so a design that uses our cells needs `make` run here first, which writes build/gds/<cell>.gds. The Makefile finds ORFS in `FLOW_HOME` (default /opt/orfs/flow, the ORFS flow folder with its Makefile) and the kit in `PDK_ROOT` (default /opt/pdk, which holds ihp-sg13g2).

A design's config.mk names our views in these variables, and blocks/tour/config.mk sets all of them.

| variable | our files |
| --- | --- |
| ADDITIONAL_LEFS | lef/*.lef, which takes in lef/ebpcell_sites.lef with SITE ebp_dh |
| ADDITIONAL_GDS | build/gds/<cell>.gds |
| ADDITIONAL_TYP_LIBS | lib/ebpcell_typ_1p20V_25C.lib |
| ADDITIONAL_SLOW_LIBS | lib/ebpcell_slow_1p08V_125C.lib |
| ADDITIONAL_FAST_LIBS | lib/ebpcell_fast_1p32V_m40C.lib |
| ADDITIONAL_SITES | ebp_dh, once a double-height cell is used |

The ihp-sg13g2 platform builds each corner's Liberty list from its own variable. The generic ADDITIONAL_LIBS reaches none of them, so our Liberty must go in all three.

ebp_ser2_1 is the first double-height cell. It stands on site ebp_dh, 0.48 x 7.56 um, CLASS CORE, SYMMETRY X Y. With ADDITIONAL_SITES = ebp_dh, OpenROAD builds ebp_dh rows beside the CoreSite rows. A double-height cell sits only on rows whose lower rail is VSS, in R0 or MX.

A and B of ebp_xor2_1 and A0 and A1 of ebp_mux2_1 enter on diffusion, since they drive pass devices. S of ebp_mux2_1 and every pin of ebp_ser2_1 and the later double-height slices reach gates only. The driver charges the pass node through a diffusion input, so that input loads it 1.8 to 2.7 times as much as the kit's pin does, and a design should weigh that load where it lets synthesis take these cells. The table gives the figures of the comparison run in the Results section of Comparison with the kit's cells, at the typical corner.

| pin | fF | kit pin | fF |
| --- | --- | --- | --- |
| ebp_xor2_1 A | 12.7 | sg13g2_xor2_1 A | 4.9 |
| ebp_xor2_1 B | 12.3 | sg13g2_xor2_1 B | 4.7 |
| ebp_mux2_1 A0 | 8.3 | sg13g2_mux2_1 A0 | 3.1 |
| ebp_mux2_1 A1 | 7.4 | sg13g2_mux2_1 A1 | 4.1 |

`make check` exits 0 on SIGNOFF OPEN as it does on SIGNOFF PASS. Once the tests pass, the last line it prints is signoff's verdict, and only SIGNOFF PASS is signed off. signoff/pending lists what is still open.

## Liberty

char/ characterises the netlists that `signoff extract` writes, with the kit's models, at the three corners of the specification that carry a Liberty. `make` runs it and writes build/lib/ebpcell_<corner>.lib, and `make update` copies those files to lib/.

| corner | process | VDD | temperature |
| --- | --- | --- | --- |
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |
| fast_1p32V_m40C | ff | 1.32 V | -40 C |

We keep the kit's conventions so that our cells sit beside sg13g2_stdcell in one flow.

- Delay is measured from 50 % of the input to 50 % of the output, and slew from 20 % to 80 %.
- The tables are 7 x 7 on the kit's input slews (0.0186 to 2.5074 ns) and loads (0.001 to 0.3 pF), in ns, pF, pJ and pW.
- The input edge is a straight ramp whose 20 % to 80 % time is the table's slew.
- Each transient holds one input in one side state at one load, and carries a rise and a fall edge for each of the seven slews.
- Each edge has 1.5 ns plus 20 ns/pF to settle before the next one starts. The keeper of ebp_xor2_1 takes the longest, since it lifts xn the last threshold to VDD. Each inner net of cell.toml must be within 2 % of VDD of a rail when an edge starts, and the output at its end.

Every side state is simulated at every grid point. States of one sense whose delays stay within 5 % of each other share a table, which keeps the slowest. Otherwise each state gets a `when` arc of its own, and a default arc beside them keeps the slowest of all, so that STA sees the slowest state for setup and the fastest for hold. The XOR arcs come out as the kit writes sg13g2_xor2_1, one positive and one negative unate arc per input beside a non-unate default.

| figure | how it is measured |
| --- | --- |
| internal energy | charge from VDD in the edge's window times VDD, less leakage and less the charge that the load took times VDD |
| input-pin energy | the same, for an input edge that leaves the output still (a select or a deselected data input) |
| pin capacitance | charge from the input source over the swing, mean over slews, the largest over side states, with the range beside it |
| leakage | power from every source at an operating point, in each input state, and their mean for the cell |

### Flip-flops

char/sequential.py characterises a cell with an [ff] table on the same extracted netlist, at the same corners and thresholds, with Gear integration, since the trapezoidal rule stopped on the slowest CLK ramps. The Liberty writes it as the kit writes sg13g2_dfrbpq_1: an ff group, a non-unate rising_edge arc from CLK to Q, setup_rising and hold_rising on each data pin, and min_pulse_width on CLK. A cell with a clear, such as ebp_xdfrbpq_1, also gets clear in its ff group, a positive-unate clear arc from RESET_B to Q, and recovery_rising, removal_rising and min_pulse_width on RESET_B. RESET_B is not a data pin, and every deck but its own holds it high.

| figure | how it is measured |
| --- | --- |
| CLK to Q | 7 x 7 on CLK slew and load. For each CLK slew one transient stores 1, stores 0 and then keeps 0, with the data set in a quiet slot before each storing rise. A short CLK pulse stores 0 first, and the first edge waits the window's settle time after it. Q must be within 2 % of VDD of its rail at the start and at the end of each window |
| internal energy | Q's from the storing rises, CLK's from the rise that keeps Q and from the falls, as for the combinational cells |
| setup, hold | 3 x 3 on 0.0186, 0.51636 and 2.5074 ns of data and CLK slew, into 0.0234 pF. Setup is the smallest data-to-clock time, 50 % to 50 %, at which Q has crossed 50 % by 1.1 times the settled CLK to Q and ends within 0.1 VDD of its rail. Hold is the smallest time from the edge to a data edge at which the edge still stores the level before it, with Q changing at the edge and with Q at that level already. As in Liberty, the rise table of a hold is for data that rises after CLK. Each data pin's edge is taken in every side state of the other data pins that moves the next state, and the largest requirement is kept |
| min_pulse_width | the narrowest CLK high or low pulse, 50 % to 50 %, that stores either level over the other by the same test, the longer of the two, at the three CLK slews. A pulse narrower than its ramps turns at the height they meet |
| data-pin energy and capacitance | each data pin toggled at every slew while CLK holds low and then high, with Q still. RESET_B is toggled the same way over a stored 0, with data that store 0 |
| leakage | supply current 16 and 32 us after a CLK edge stored Q, in every input state with both stored levels, and with RESET_B low only 0 stored. The reads must agree within 3 %, since a stack's middle node charges for microseconds |
| clear arc | Q falling from 1 as RESET_B falls, 7 x 7 on RESET_B slew and load. For each slew one transient stores 1 and clears it with CLK high, then stores 1 again and clears it with CLK low. Each point keeps the slower delay and slew of the two and their mean energy. RESET_B's rise leaves Q still, so the arc's rise power is 0 and that energy is in RESET_B's own internal power |
| recovery, removal | 3 x 3 on RESET_B and CLK slew, on the setup grid and load. Recovery is the smallest time from RESET_B rising to the CLK edge at which the edge still stores 1 by the setup test. Removal is the smallest time from the edge to RESET_B rising at which Q stays at 0, judged as a hold that keeps its level. Each is taken in every data state that stores 1, once after a CLK pulse under the clear and once with the clear and a low CLK held from the start, and the largest requirement is kept. The held start leaves the latches' stack nodes otherwise charged and can need the longer removal. Both are rise tables, since RESET_B releases by rising |
| min_pulse_width on RESET_B | the narrowest RESET_B low pulse, 50 % to 50 %, that clears a stored 1, with Q ending as near VSS as setup's test asks, at the three RESET_B slews. The pulse is taken with CLK low and with CLK high, where it must also force the master, and the longer is kept |

Each constraint search runs in one ngspice session. It measures the settled CLK to Q, checks that the bracket's upper end passes and its lower end fails, moves the bracket at most four times, and halves it to 1 ps. A hold search at the 0.0186 ns data slew runs with ngspice's reltol at 1e-4 and trtol at 1, since at the defaults the 10 ps step left those holds up to 3 ps short. A run of a setup, hold, recovery or removal lasts until the moving pin's ramp has ended and Q has had 1 ns after it, and Q's last level is read there, since a 2.5074 ns ramp still moves long after the CLK edge. The first grid point starts from a wide bracket, and every other one from 0.05 ns either side of what its finished neighbours foretell. A bracket that never holds the answer stops the run with the deck's name, and nothing is written.

Cases that share a table, its side states and for hold both Q changing and Q kept, are not all searched. At each grid point one is searched, the one with the largest requirement at the last point, and each other case runs once at its answer. A case that fails there is searched from that answer upwards, so the table keeps the largest requirement of all, as a search of each would give. The two stored levels of a pulse width are taken the same way.

The Verilog models take their specify delays from the typical Liberty at 0.0966 ns and 0.0234 pF, one `if` path per `when` arc. Only the cells in CHARACTERISED of the Makefile are characterised and get `--liberty`, and ebpcell/vlog.py fails when the Liberty lacks the cell. A sequential cell's model holds `reg IQ`, updated from next_state on the clock edge and cleared at once by clear, with `assign Q = IQ`. Its specify block has CLK to Q at the same point, and a `$setuphold` for each data pin with the larger of its two edges' requirements at 0.0966 ns of data and CLK slew. A cell with a clear adds `(RESET_B => Q)` with the clear arc's fall delay for both edges, and a `$recrem` with recovery and removal at the same slews.

doc/comparison.rst sets ebp_xor2_1 and ebp_mux2_1 beside the kit's sg13g2_xor2_1 and sg13g2_mux2_1, ebp_ser2_1 beside sg13g2_mux2_1 + sg13g2_dfrbpq_1 and sg13g2_sdfrbpq_1, and ebp_xdfrbpq_1 beside sg13g2_xor2_1 + sg13g2_dfrbpq_1, each comparison simulated by the same decks in one run. `make compare` extracts the cells it needs and runs all three, char.compare, char.compare_slice and char.compare_xdff. The slices' tools run their sizing benches and their energy, leakage and recovery benches on the extracted netlists, and fail when signoff/pending disagrees with the targets that the slice misses.

## Routed tour

blocks/tour/ holds a structural block that places and routes every row cell of signoff/ebpcell.toml with ORFS on ihp-sg13g2, so that signoff's routed check sees our cells in a real block. `make check` builds it before it runs signoff.

- blocks/tour/generate.py writes blocks/tour/tour.v from the configuration's cell list, four copies of each row cell in a chain of sg13g2_dfrbpq_1 flip-flops, each cell fed by the flops before it. A slice takes its CLK from the block's clock. signoff's rebuilt check holds the committed netlist equal to the generator's output.
- The floorplan adds ebp_dh rows (ADDITIONAL_SITES = ebp_dh) beside the CoreSite rows, on the rows whose lower rail is VSS.
- ORFS takes the netlist as already synthesised, with our LEF, GDS and Liberty of each corner (ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS). It runs in build/tour with detailed routing's seed fixed.
- After detailed placement, blocks/tour/abut.tcl slides each row cell through empty sites until it touches a kit cell, since the placer leaves a site or more around most cells. A neighbour is any cell whose rows overlap the moving cell's, and the slide is the smallest free gap over all of its rows. A slice that still touches no kit cell in one of its rows draws the nearest single-row kit cell of that row to its side.
- blocks/tour/placement.py then reads the routed DEF and fails unless each row cell sits in both row orientations and beside at least one kit cell that is no filler. A slice must also stand on rows whose lower rail is VSS, with such a kit cell beside it in each of its two rows. Its report is build/tour/placement.txt.

## Benches

The decks under benches/ are [[bench]] entries of signoff/ebpcell.toml, and signoff runs them on the extracted netlists for the rows of the specification. ebpcell/spice.py runs the same decks outside signoff, on the schematic or on `make extract`'s netlists, which is how the sizing sweep uses them.

| deck | figure | row |
| --- | --- | --- |
| xor_high.sp | xn 5 ns after A = B = 1 is reached from A != B | xn_high |
| xor_write.sp | time for A falling with B = 1 to pull xn below 0.1 VDD | xn_write |
| xor_static.sp | static current over sg13g2_xor2_1's, in each input state | static_current |
| xor_cold.sp | every arc's delay beside sg13g2_xor2_1's, at 0.3294 ns and 64.8 fF, over the slow Liberty's by benches/cold_over_liberty.py | xor_cold_delay |
| xor_probe.sp | X falling as B rises with A = 1, beside sg13g2_xor2_1 | none, quoted in the sizing report |
| ser_clock.sp | CLK to Q for each edge of Q, CLK charge and Q late in each CLK low phase, beside sg13g2_dfrbpq_1, and sg13g2_mux2_1's delay for each pin and side state | none, read by the sizing of ebp_ser2_1 |
| ser_timing.sp | one copy of ebp_ser2_1 for each setup or hold case, each at its own data-to-clock time | none, read by the sizing of ebp_ser2_1 |
| ser_kit_timing.sp | the same cases for sg13g2_dfrbpq_1 on D | none, read by the sizings of ebp_ser2_1 and ebp_xdfrbpq_1 |
| ser_energy.sp | CLK energy per cycle of ebp_ser2_1, the kit pair and sg13g2_sdfrbpq_1 with the data held | none, read by char.compare_slice |
| ser_leakage.sp | supply current of the same three in each input state, read 16 and 32 us after the edge that set it | none, read by char.compare_slice |
| xdff_clock.sp | CLK to Q for each edge of Q, CLK charge, CLK energy per cycle with Q held, RESET_B to Q and Q late in each CLK low phase, beside sg13g2_dfrbpq_1, and sg13g2_xor2_1's delay for each pin and side state | none, read by the sizing of ebp_xdfrbpq_1 |
| xdff_timing.sp | one copy of ebp_xdfrbpq_1 for each setup or hold case of A and B, each at its own data-to-clock time | none, read by the sizing of ebp_xdfrbpq_1 |
| xdff_leakage.sp | supply current of ebp_xdfrbpq_1 and the kit pair in each state of A and B with CLK low and high and RESET_B high | none, read by char.compare_xdff |
| xdff_recovery.sp, xdff_kit_recovery.sp | RESET_B released at a search time before a CLK rise that stores 1, for ebp_xdfrbpq_1 and for sg13g2_dfrbpq_1 | none, read by char.compare_xdff |
| ser_race.sp | Q of ebp_ser2_1 off its stored rail, from D0 or S flipping in the middle of CLK's high phase through the CLK fall to the next rise, at CLK slews of 0.0186 and 2.5074 ns | slice_clock_race |
| slice_reset.sp | Q of ebp_xdfrbpq_1 above 0 from the release of RESET_B, with CLK high and with CLK low after an edge that stored 1, until the next CLK rise | slice_reset, once ebp_xdfrbpq_1 is in the library |
| ser_hold.sp | holds of ebp_ser2_1, D0 and S falling at data and CLK slews of 0.0186 ns and D1 rising under a 2.5074 ns CLK, in every side state with Q changing and with Q kept, searched to 0.1 ps, beside each corner's Liberty by benches/liberty_error.py | hold_table |
| ser_clock_load.sp | CLK to Q of ebp_ser2_1 into 0.3 pF at a CLK slew of 0.0186 ns, each edge of Q from a Q settled at the other rail, beside each corner's Liberty by benches/liberty_error.py | clock_to_q_table |
| xor_settled.sp | X of ebp_xor2_1 rising as A or B falls with the other input at 1, 0.0186 ns into 0.001 pF, 20 ns after the input rose, beside each corner's Liberty by benches/liberty_error.py | xor_arc_table |
| xdff_removal.sp | removal of ebp_xdfrbpq_1 at a RESET_B slew of 2.5074 ns and a CLK slew of 0.0186 ns, searched to 1 ps with Q judged 2 ns after the latest release of the search has ended, beside each corner's Liberty by benches/liberty_error.py | removal_table |
| pt_path.sp | each edge's delay from a 0.0966 ns ramp through sg13g2_buf_1 and a diffusion input of ebp_xor2_1 or ebp_mux2_1 into four sg13g2_inv_1, beside OpenSTA's on the kit's Liberty and ours by benches/pt_path_error.py | pt_path_error |

## PCells in the KLayout GUI

    KLAYOUT_PYTHONPATH=$PWD/pcells klayout -e -rx -rm pcells/load_ebp.py

The library "EBP" then offers these primitives. Each refuses a parameter outside the SG13G2 Layout Rules with an error that names the rule.

| PCell | parameters | draws |
| --- | --- | --- |
| tg_pair | wn, wp, l, fingers, a_side, b_side | nMOS and pMOS sharing both diffusion nets, gates apart |
| pt_xor | wn, wp, l, sense, out_side | two pass devices and a two-device series stack to one rail |
| inverter | wn, wp, l, keeper_w, keeper_l, keeper_rail, stack_w, stack_tail | restoring inverter, with an optional keeper on its input and an optional two-device nMOS stack that shares its output diffusion |
| chain | n, p, l | one nMOS and one pMOS diffusion strip with their gates in columns, written as text |

A chain row is diffusions and gates in turn, from left to right: a diffusion is its net's name, or `~` for a stack middle without a contact (`~0.35` for one 0.35 um long), and a gate is NAME:WIDTH in um. A gate with the same name in both rows is one GatPoly column. Gates with different names stay two pieces, as the crossed clock columns of a latch are. Each diffusion takes the larger span of its two rows, so that the columns line up. The latches and clock inverters of ebp_ser2_1 are chains, for example `m T.n:0.30 ma F.n:0.30 ~ B:0.30 VSS A:0.58 mb` over `m T.p:0.30 ma F.p:0.30 ~ B:0.30 VDD A:0.64 mb`.
