import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "pcells"))

from ebp import plan  # noqa: E402
from ebp.cell import CellBuilder  # noqa: E402
from ebp.frame import LEVEL1, LEVEL2, LEVEL3, POLY_MID, TRACK_LOW  # noqa: E402
from ebp.rules import RULES as R  # noqa: E402

# SIZES
PASS_WN = 0.30
PULLUP_WP = 0.97
INVERTER_WN = 0.50
INVERTER_WP = 0.97
KEEPER_W = 0.30
KEEPER_L = 0.50
STACK_WN = 0.58
LENGTH = 0.13

HALF = R.Cnt_a / 2
PAD = HALF + R.Cnt_d
PITCH = HALF + R.M1_b + HALF

# The stack's middle node is stretched so that the contact on its output gate fits beside
# the X riser with its poly pad clear of the rail gate.
STACK_TAIL = max(R.Gat_b, round((PITCH + PAD + R.Gat_b - (R.Cnt_f + HALF) - LENGTH) / R.grid) * R.grid)


def build(pass_wn=PASS_WN, pullup_wp=PULLUP_WP, inverter_wn=INVERTER_WN, inverter_wp=INVERTER_WP,
          keeper_w=KEEPER_W, keeper_l=KEEPER_L, stack_wn=STACK_WN):
    cell = CellBuilder("ebp_xor2_1")

    # PASS-TRANSISTOR XNOR
    # Mirrored, so that A's diffusion is on the left and B's on the right.
    xn_riser = R.M1_b / 2 + HALF
    xnor_sizes = dict(wn=pass_wn, wp=pullup_wp, l=LENGTH, sense="xnor", out_side="inner")
    alone = plan("pt_xor", **xnor_sizes)
    xnor_x = max(xn_riser + PITCH + alone.terminals["A.diff"].x, R.Act_b / 2 + alone.extent()[1])
    xnor = cell.place("pt_xor", xnor_x, mirror_axis=0.0, **xnor_sizes)
    t = xnor.terminals

    # INVERTER, KEEPER AND STACK
    # Left of the keeper's gate, at jumper_x, xn climbs to the keeper's drain and drops into
    # a poly jumper to the inverter's gate.
    stage_sizes = dict(wn=inverter_wn, wp=inverter_wp, l=LENGTH, keeper_w=keeper_w, keeper_l=keeper_l,
                       stack_w=stack_wn, stack_tail=STACK_TAIL)
    alone = plan("inverter", **stage_sizes)
    jumper = alone.terminals["KG"].x0 - R.Gat_b - PAD
    stage_x = max(
        xnor.extent(row="n")[1] + R.Act_b - alone.extent(row="n")[0],
        xnor.extent(row="p")[1] + R.Act_b - alone.extent(row="p")[0],
        t["B.diff"].x + PITCH - alone.terminals["VSS.stack"].x,
        t["VDD"].x + PITCH - jumper,
        t["A"].x1 + R.Gat_b + PAD - jumper,
    )
    v = cell.place("inverter", stage_x, **stage_sizes).terminals
    jumper_x = jumper + stage_x

    # RAILS
    cell.to_rail(t["VDD"])
    cell.to_rail(v["VDD"])
    cell.to_rail(v["VSS"])
    cell.to_rail(v["VSS.stack"])

    # NODE XN
    # The pass devices' output drops to the track under the nMOS row and climbs at the left
    # wall, then runs on level 3 over the XNOR to its pMOS drain and the keeper's drain.
    cell.diff_riser(t["xn.n"], TRACK_LOW[0], endcap="horizontal")
    cell.track("low", xn_riser - HALF, t["xn.n"].x + HALF)
    cell.riser(xn_riser, TRACK_LOW[0], LEVEL3 + R.Cnt_a)
    cell.diff_riser(t["xn.p"], LEVEL3)
    cell.level_wire("L3", xn_riser - HALF, jumper_x + HALF)
    keeper = v["K"]
    cell.wiring.metal(jumper_x - HALF, keeper.y - R.M1_c1, keeper.x + HALF, keeper.y + R.Cnt_a + R.M1_c1)
    cell.riser(jumper_x, LEVEL3, keeper.y)

    # Under the keeper, xn reaches the inverter's gate in poly at mid-channel, below the keeper's
    # gate contact and above the stack's gate contacts.
    cell.poly_contact(jumper_x, "L3", endcap="horizontal")
    cell.poly(jumper_x - R.Gat_a / 2, POLY_MID, jumper_x + R.Gat_a / 2, LEVEL3 - R.Cnt_d)
    cell.poly(jumper_x - R.Gat_a / 2, POLY_MID, v["A"].x0, POLY_MID + R.Gat_a)

    # INPUT A ON LEVEL 2
    output_contact = v["Y.n"].x - PITCH
    cell.diff_riser(t["A.diff"], LEVEL2 + R.Cnt_a)
    cell.gate_contact(t["A"], "L2", endcap="horizontal")
    cell.level_wire("L2", t["A.diff"].x - HALF, output_contact + HALF)
    cell.gate_contact(v["stack.output"], "L1", x=output_contact)
    cell.riser(output_contact, LEVEL1, LEVEL2 + R.Cnt_a)
    cell.pin("A", t["A.diff"].x - HALF, t["A.diff"].y, t["A.diff"].x + HALF, LEVEL2 + R.Cnt_a)

    # Via1 landing on A
    # The level-2 wire is narrower than a Via1 with its enclosure, and A's riser has minimum
    # spaces on both sides, so the router found no access to A in some placements. A pad that
    # grows the wire down towards level 1, which still keeps its space, gives it one.
    landing_x = (t["A.diff"].x + output_contact) / 2
    landing_w = R.V1_a + 2 * R.V1_c1
    landing_h = R.V1_a + 2 * R.V1_c
    cell.wiring.metal(landing_x - landing_w / 2, LEVEL2 + R.Cnt_a - landing_h, landing_x + landing_w / 2,
                      LEVEL2 + R.Cnt_a)

    # INPUT B ON LEVEL 1
    b_contact = t["A.diff"].x + PITCH
    rail_contact = output_contact - 2 * PAD - R.Gat_b
    cell.diff_riser(t["B.diff"], LEVEL1 + R.Cnt_a)
    cell.gate_contact(t["B"], "L1", x=b_contact)
    cell.level_wire("L1", b_contact - HALF, rail_contact + HALF + R.M1_c1)
    cell.gate_contact(v["stack.rail"], "L1", x=rail_contact, endcap="horizontal")
    cell.pin("B", t["B.diff"].x - HALF, t["B.diff"].y, t["B.diff"].x + HALF, LEVEL1 + R.Cnt_a)

    # OUTPUT X AND KEEPER GATE
    keeper_contact = v["A"].x0 - R.Gat_b - PAD
    cell.diff_riser(v["Y.n"], LEVEL3 + R.Cnt_a)
    cell.diff_riser(v["Y.p"], LEVEL3)
    cell.gate_contact(v["KG"], "L3", x=keeper_contact, endcap="horizontal")
    cell.level_wire("L3", keeper_contact - HALF - R.M1_c1, v["Y.p"].x + HALF)
    cell.pin("X", v["Y.n"].x - HALF, v["Y.n"].y, v["Y.n"].x + HALF, LEVEL3 + R.Cnt_a)
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ebp_xor2_1.gds"
    print(build().write(output))
