# ebpcell

ebpcell is a cell library for IHP SG13G2 built from pass-transistor and transmission-gate circuits. Its layouts are drawn by our own klayout.db PCells (library "EBP" in pcells/ebp/) and signed off by `signoff`.

## Set-up

We need the kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with venv, KLayout's Python module, Magic, Netgen, ngspice and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. Two commands do all set-up:

    make            # builds the library views: GDS, LEF and Verilog under build/
    make check      # runs the tests and `signoff run signoff/ebpcell.toml`

Either command first makes build/venv, a venv that sees the system's packages and adds pytest (and KLayout's module from PyPI where the system lacks it), and the steps after it run in that venv.

After a change to a cell, `make update` copies the rebuilt LEF and Verilog over the committed views in lef/ and verilog/.

## Cells

| cell | function | transistors | width um | kit cell | kit transistors | kit width um | larger |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ebp_xor2_1 | X = A ^ B | 9 | 3.84 | sg13g2_xor2_1 | 10 | 3.84 | neither |
| ebp_mux2_1 | X = S ? A1 : A0 | 10 | 4.32 | sg13g2_mux2_1 | 12 | 4.80 | the kit's |

ebp_xor2_1 is the pass-transistor XNOR of the hybrid full-adder paper's Module 1 with a restoring inverter and a keeper, plus a two-device nMOS stack from X to VSS that pulls X low when A = B = 1. cells/ebp_xor2_1/sizing holds the sweep that chose its sizes and a report of the runs.

Open items stand in signoff/pending.

## Benches

The decks under benches/ are [[bench]] entries of signoff/ebpcell.toml, and signoff runs them on the extracted netlists for the rows of the specification. ebpcell/spice.py runs the same decks outside signoff, on the schematic or on `make extract`'s netlists, which is how the sizing sweep uses them.

| deck | figure | row |
| --- | --- | --- |
| xor_high.sp | xn 5 ns after A = B = 1 is reached from A != B | xn_high |
| xor_write.sp | time for A falling with B = 1 to pull xn below 0.1 VDD | xn_write |
| xor_static.sp | static current over sg13g2_xor2_1's, in each input state | static_current |
| xor_cold.sp | every arc's delay beside sg13g2_xor2_1's, at 0.3294 ns and 64.8 fF | xor_cold_delay, once the slow Liberty exists |
| xor_probe.sp | X falling as B rises with A = 1, beside sg13g2_xor2_1 | none, quoted in the sizing report |

## PCells in the KLayout GUI

    KLAYOUT_PYTHONPATH=$PWD/pcells klayout -e -rx -rm pcells/load_ebp.py

The library "EBP" then offers these primitives. Each refuses a parameter outside the SG13G2 Layout Rules with an error that names the rule.

| PCell | parameters | draws |
| --- | --- | --- |
| tg_pair | wn, wp, l, fingers, a_side, b_side | nMOS and pMOS sharing both diffusion nets, gates apart |
| pt_xor | wn, wp, l, sense, out_side | two pass devices and a two-device series stack to one rail |
| inverter | wn, wp, l, keeper_w, keeper_l, keeper_rail, stack_w, stack_tail | restoring inverter, with an optional keeper on its input and an optional two-device nMOS stack that shares its output diffusion |
