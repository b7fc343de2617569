# ebpcell

ebpcell is a cell library for IHP SG13G2 built from pass-transistor and transmission-gate circuits. Its layouts are drawn by our own klayout.db PCells (library "EBP" in pcells/ebp/) and signed off by `signoff`.

## Set-up

We need the kit under `$PDK_ROOT` (ihp-sg13g2), KLayout's Python module, Magic, Netgen, ngspice and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. Two commands do all set-up:

    make            # builds the library views: GDS, LEF and Verilog under build/
    make check      # runs the tests and `signoff run signoff/ebpcell.toml`

After a change to a cell, `make update` copies the rebuilt LEF and Verilog over the committed views in lef/ and verilog/.

## Cells

| cell | function | width um | kit cell | kit width um |
| --- | --- | --- | --- | --- |
| ebp_xor2_1 | X = A ^ B | 3.84 | sg13g2_xor2_1 | 3.84 |
| ebp_mux2_1 | X = S ? A1 : A0 | 4.32 | sg13g2_mux2_1 | 4.80 |

Open items stand in signoff/pending.

## PCells in the KLayout GUI

    KLAYOUT_PYTHONPATH=$PWD/pcells klayout -e -rx -rm pcells/load_ebp.py

The library "EBP" then offers tg_pair, pt_xor and inverter.
