import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "pcells"))

from ebp import plan  # noqa: E402
from ebp.cell import CellBuilder  # noqa: E402
from ebp.frame import LEVEL1, LEVEL2, LEVEL3, POLY_MID, TRACK_HIGH, TRACK_LOW  # noqa: E402
from ebp.rules import RULES as R  # noqa: E402

# SIZES
SELECT_WN = 0.58
SELECT_WP = 0.97
GATE_WN = 0.58
GATE_WP = 0.97
BUFFER_WN = 0.58
BUFFER_WP = 0.97
LENGTH = 0.13

SITES = 9
ORIGIN = 0.12


def build():
    cell = CellBuilder("ebp_mux2_1", SITES)
    half = R.Cnt_a / 2
    space = R.M1_b
    pad = R.Cnt_d
    pitch = half + space + half

    # SELECT INVERTER
    select = cell.place("inverter", ORIGIN, wn=SELECT_WN, wp=SELECT_WP, l=LENGTH)
    s = select.terminals
    cell.to_rail(s["VSS"])
    cell.to_rail(s["VDD"])
    cell.join(s["Y.n"], s["Y.p"])
    sb_contact = s["A"].x1 + R.Gat_b + pad + half
    sb_y = POLY_MID + R.Gat_a / 2 - half

    # TRANSMISSION GATES
    # Both gates share node m, so the nMOS and pMOS gate columns cross: Sb runs in poly at
    # mid-channel and S jumps over it in Metal1.
    select_end = select.extent()[1]
    wall = max(sb_contact + pitch, select_end + R.Act_b + R.Cnt_c + half)
    gate_x = wall - (R.Cnt_c + half)
    tg0 = cell.place("tg_pair", gate_x, wn=GATE_WN, wp=GATE_WP, l=LENGTH, b_side="outer")
    g0 = tg0.terminals
    shared = g0["B.n"].x
    local = plan("tg_pair", wn=GATE_WN, wp=GATE_WP, l=LENGTH, b_side="outer").terminals
    tg1 = cell.place("tg_pair", shared + local["B.n"].x, mirror_axis=0.0, wn=GATE_WN, wp=GATE_WP, l=LENGTH,
                     b_side="outer")
    g1 = tg1.terminals

    # DATA INPUTS
    for name, terms in (("A0", g0), ("A1", g1)):
        cell.join(terms["A.n"], terms["A.p"])
        cell.pin(name, terms["A.n"].x - half, LEVEL1, terms["A.n"].x + half, LEVEL3 + R.Cnt_a)

    # SELECT S
    high = g0["A.n"].x + pitch
    low = g1["A.n"].x - pitch
    cell.gate_contact(g0["CB"], "L3", x=high)
    cell.gate_contact(g1["C"], "L1", x=low)
    cell.riser(high, LEVEL1, LEVEL3 + R.Cnt_a)
    cell.level_wire("L1", high - half, low)
    line = LEVEL3 + half - R.Gat_a / 2
    cell.poly(s["A"].x0, line, high + half + pad, line + R.Gat_a)
    cell.pin("S", high - half, LEVEL1, high + half, LEVEL3 + R.Cnt_a)

    # SELECT INVERSE SB
    cell.poly_contact(sb_contact, sb_y)
    cell.wiring.metal(s["Y.n"].x - half, sb_y, sb_contact, sb_y + R.Cnt_a)
    c1, c2 = g0["C"], g1["CB"]
    cell.poly(c1.x0, c1.y1, c1.x1, POLY_MID + R.Gat_a)
    cell.poly(sb_contact - half - pad, POLY_MID, c2.x1, POLY_MID + R.Gat_a)
    cell.poly(c2.x0, POLY_MID, c2.x1, c2.y0)

    # NODE M
    riser_x = g1["A.n"].x + pitch
    cell.diff_riser(g0["B.n"], TRACK_LOW[0])
    cell.diff_riser(g0["B.p"], TRACK_HIGH[1])
    cell.track("low", g0["B.n"].x - half, riser_x + half)
    cell.track("high", g0["B.p"].x - half, riser_x + half)
    cell.riser(riser_x, TRACK_LOW[0], TRACK_HIGH[1])

    # OUTPUT BUFFER
    # The two inverters share their rail contacts, the first one mirrored.
    buffer = plan("inverter", wn=BUFFER_WN, wp=BUFFER_WP, l=LENGTH).terminals
    first = cell.place("inverter", riser_x + pitch + buffer["Y.n"].x, mirror_axis=0.0,
                       wn=BUFFER_WN, wp=BUFFER_WP, l=LENGTH)
    f = first.terminals
    second = cell.place("inverter", f["VSS"].x - buffer["VSS"].x, wn=BUFFER_WN, wp=BUFFER_WP, l=LENGTH)
    o = second.terminals
    cell.to_rail(f["VSS"])
    cell.to_rail(f["VDD"])
    cell.poly_contact(riser_x, "L2")
    cell.poly(riser_x, LEVEL2 - pad, f["A"].x1, LEVEL2 + R.Cnt_a + pad)
    cell.join(f["Y.n"], f["Y.p"])
    mb_contact = o["Y.n"].x - pitch
    cell.level_wire("L2", f["Y.n"].x - half, mb_contact)
    cell.gate_contact(o["A"], "L2", x=mb_contact)
    cell.join(o["Y.n"], o["Y.p"])
    cell.pin("X", o["Y.n"].x - half, LEVEL1, o["Y.n"].x + half, LEVEL3 + R.Cnt_a)
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ebp_mux2_1.gds"
    print(build().write(output))
