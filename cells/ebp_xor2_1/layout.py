import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "pcells"))

from ebp.cell import CellBuilder  # noqa: E402
from ebp.frame import LEVEL1, LEVEL2, LEVEL3, TRACK_LOW  # noqa: E402
from ebp.rules import RULES as R  # noqa: E402

# SIZES
PASS_WN = 0.58
STACK_WP = 0.50
INVERTER_WN = 0.58
INVERTER_WP = 0.50
KEEPER_W = 0.30
KEEPER_L = 0.50
LENGTH = 0.13

SITES = 8
ORIGIN = 0.20


def build():
    cell = CellBuilder("ebp_xor2_1", SITES)
    space = R.M1_b
    half = R.Cnt_a / 2

    # DEVICES
    xor = cell.place("pt_xor", ORIGIN, wn=PASS_WN, wp=STACK_WP, l=LENGTH, sense="xnor")
    t = xor.terminals
    stack_end = t["xn.p"].x + half + R.Cnt_c
    if abs(KEEPER_W - STACK_WP) < 1e-9:
        # The keeper's drain shares the stack's output diffusion.
        inverter_x = t["xn.p"].x - (R.Cnt_c + half)
    else:
        inverter_x = stack_end + R.Act_b
    inv = cell.place("inverter", inverter_x, wn=INVERTER_WN, wp=INVERTER_WP, l=LENGTH,
                     keeper_w=KEEPER_W, keeper_l=KEEPER_L, keeper_rail="VDD")
    v = inv.terminals

    # RAILS
    cell.to_rail(t["VDD"])
    cell.to_rail(v["VDD"])
    cell.to_rail(v["VSS"])

    # INPUT A ON LEVEL 1
    a_contact = t["B.diff"].x + half + space + half
    cell.diff_riser(t["A.diff"], LEVEL1 + R.Cnt_a)
    cell.level_wire("L1", a_contact - half, t["A.diff"].x + half)
    cell.gate_contact(t["A"], "L1", x=a_contact)
    cell.pin("A", t["A.diff"].x - half, LEVEL1, t["A.diff"].x + half, LEVEL1 + R.Cnt_a)

    # INPUT B ON LEVEL 2
    # B's contact sits between the tops of the A riser and the bottom of the xn riser above it.
    cell.diff_riser(t["B.diff"], LEVEL2 + R.Cnt_a)
    cell.level_wire("L2", t["B.diff"].x - half, t["B"].x)
    cell.gate_contact(t["B"], "L2", endcap="horizontal")
    cell.pin("B", t["B.diff"].x - half, LEVEL2, t["B.diff"].x + half, LEVEL2 + R.Cnt_a)

    # NODE XN
    # The pass devices' output leaves along the track under the nMOS row and climbs in the
    # gap before the inverter, so it never crosses the A and B wires.
    riser_x = t["A.diff"].x + half + space + half
    if v["K"].x - t["xn.p"].x > 1e-9:
        riser_x = max(riser_x, v["K"].x)
    cell.diff_riser(t["xn.n"], TRACK_LOW[0])
    cell.track("low", t["xn.n"].x - half, riser_x + half)
    cell.riser(riser_x, TRACK_LOW[0], LEVEL3 + R.Cnt_a)
    cell.diff_riser(t["xn.p"], LEVEL3)
    cell.diff_riser(v["K"], LEVEL3)
    cell.level_wire("L3", t["xn.p"].x - half, max(riser_x, v["K"].x) + half)
    inverter_contact = v["Y.p"].x - half - space - half
    cell.level_wire("L2", riser_x - half, inverter_contact)
    cell.gate_contact(v["A"], "L2", x=inverter_contact)

    # OUTPUT X AND KEEPER GATE
    keeper_contact = riser_x + half + space + R.M1_c1 + half
    cell.diff_riser(v["Y.n"], LEVEL3 + R.Cnt_a)
    cell.diff_riser(v["Y.p"], LEVEL1)
    cell.level_wire("L1", keeper_contact, v["Y.n"].x)
    cell.gate_contact(v["KG"], "L1", x=keeper_contact, endcap="horizontal")
    cell.pin("X", v["Y.n"].x - half, LEVEL1, v["Y.n"].x + half, LEVEL3 + R.Cnt_a)
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ebp_xor2_1.gds"
    print(build().write(output))
