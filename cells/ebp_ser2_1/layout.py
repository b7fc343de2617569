import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "pcells"))

from ebp import plan  # noqa: E402
from ebp.cell import ENDCAP, CellBuilder  # noqa: E402
from ebp.frame import (CONT, LANE, LEVEL1, LEVEL2, LEVEL3, POLY_MID, ROW_HEIGHT,  # noqa: E402
                       TRACK_HIGH, TRACK_LOW)
from ebp.rules import RULES as R  # noqa: E402

# SIZES
INPUT = {"wn": 0.30, "wp": 0.30}
SELECT = {"wn": 0.30, "wp": 0.30}
OUTPUT = {"wn": 0.58, "wp": 0.97}
LENGTH = 0.13

# Each latch is one chain: its gate, the clocked device of its feedback, the data device of the
# feedback and its inverter. The gate and the clocked device are crossed columns.
MASTER = {"n": "m T.n:0.30 ma F.n:0.30 ~ B:0.30 VSS A:0.58 mb",
          "p": "m T.p:0.30 ma F.p:0.30 ~ B:0.30 VDD A:0.64 mb"}
# The slave's stack middle is longer, so that F's contact to the track beyond its nMOS clears both
# B and the wider Activ of T.
SLAVE = {"n": "mb T.n:0.58 sa F.n:0.30 ~0.35 B:0.30 VSS A:0.50 sb",
         "p": "mb T.p:0.64 sa F.p:0.30 ~0.35 B:0.30 VDD A:0.80 sb"}
CLOCK = {"n": "cp G:0.30 VSS CLK:0.50 cn",
         "p": "cp G:0.64 VDD CLK:0.30 cn"}

ORIGIN = 0.12
# A gate contact beside a riser moves this far from it, within the next column's Gat.b.
RISER_SHIFT = 0.1
# A contact beside a column 0.31 um away moves this far from it.
COLUMN_SHIFT = 0.085
# pSD.c from the cell's side to any pMOS Activ
SIDE = 0.11
HALF = CONT / 2
PAD = R.Cnt_d
PITCH = HALF + R.M1_b + HALF
POLY_HALF = R.Gat_a / 2
# GatPoly lanes under the VDD rail for d0n and d1n, one above the other. d0n's meets the top of
# its contact pad above the lower A0 end.
LANE_D0 = TRACK_HIGH[1] + PAD - R.Gat_a
LANE_D1 = LANE_D0 + R.Gat_a + R.Gat_b


def clear_of(activ_edge):
    """Centre of a GatPoly line that keeps Gat.d from an Activ edge to its left."""
    return activ_edge + R.Gat_d + POLY_HALF


def build():
    cell = CellBuilder("ebp_ser2_1", rows=2)
    up = cell.upper
    l = LENGTH

    # SELECT INVERTER
    select = cell.place("inverter", ORIGIN, l=l, **SELECT)
    s = select.terminals
    cell.to_rail(s["VSS"])
    cell.to_rail(s["VDD"])
    cell.join(s["Y.n"], s["Y.p"])
    sn_contact = s["A"].x1 + R.Gat_b + PAD + HALF
    sn_y = POLY_MID + POLY_HALF - HALF

    # TRANSMISSION GATES
    wall = max(sn_contact + PITCH, select.extent()[1] + R.Act_b + R.Cnt_c + HALF)
    tg0 = cell.place("tg_pair", wall - (R.Cnt_c + HALF), l=l, **INPUT)
    g0 = tg0.terminals
    local = plan("tg_pair", l=l, **INPUT).terminals
    tg1 = cell.place("tg_pair", g0["B.n"].x + local["B.n"].x, mirror_axis=0.0, l=l, **INPUT)
    g1 = tg1.terminals
    a0, a1 = g0["A.n"].x, g1["A.n"].x

    # SELECT S
    high = a0 + PITCH
    low = a1 - PITCH
    cell.gate_contact(g0["CB"], "L3", x=high)
    cell.gate_contact(g1["C"], "L1", x=low)
    cell.riser(high, LEVEL1, LEVEL3 + CONT)
    cell.level_wire("L1", high - HALF, low)
    line = LEVEL3 + HALF - POLY_HALF
    cell.poly(s["A"].x0, line, high + HALF + PAD, line + R.Gat_a)
    cell.pin("S", high - HALF, LEVEL1, high + HALF, LEVEL3 + CONT)

    # SELECT INVERSE SN
    cell.poly_contact(sn_contact, sn_y)
    cell.wiring.metal(s["Y.n"].x - HALF, sn_y, sn_contact, sn_y + CONT)
    c1, c2 = g0["C"], g1["CB"]
    cell.poly(c1.x0, c1.y1, c1.x1, POLY_MID + R.Gat_a)
    cell.poly(sn_contact - HALF - PAD, POLY_MID, c2.x1, POLY_MID + R.Gat_a)
    cell.poly(c2.x0, POLY_MID, c2.x1, c2.y0)

    # NODE M, TO THE MASTER ON BOTH TRACKS
    # m is joined by a riser right of d1n's landing, and only its upper track goes on to the master,
    # so that the lower track stays free for cp.
    m = g0["B.n"].x
    cell.diff_riser(g0["B.n"], TRACK_LOW[0], endcap="horizontal")
    cell.diff_riser(g0["B.p"], TRACK_HIGH[1], endcap="horizontal")
    d1_x = clear_of(a1 + HALF + R.Cnt_c)
    riser_x = d1_x + HALF + R.M1_b + HALF
    cell.track("low", m - HALF, riser_x + HALF)
    cell.riser(riser_x, TRACK_LOW[0], TRACK_HIGH[1])

    # MASTER LATCH
    cp_x = riser_x + HALF + R.M1_b + HALF + R.M1_c1
    d0 = clear_of(cp_x + POLY_HALF) - POLY_HALF + R.Cnt_c + HALF
    master_local = plan("chain", l=l, **MASTER).terminals
    slave_local = plan("chain", l=l, **SLAVE).terminals
    slave_span = plan("chain", l=l, **SLAVE).extent()

    # The slave stands over the master with its F over the master's T. The upper row holds the D
    # inverters, as far left as the cell's side allows, the output inverter and the slave's left
    # part, and the master moves right where they need more room than the lower row.
    d_shift = a0 - HALF - R.Cnt_c - SIDE
    q_span = plan("inverter", l=l, **OUTPUT).extent()
    upper_start = a1 - d_shift + HALF + R.Cnt_c + R.Act_b + (q_span[1] - q_span[0]) + R.Act_b
    t_upper = upper_start + slave_span[1] - slave_local["F.n"].x
    t_lower = d0 - master_local["m.n"].x + master_local["T.n"].x
    d0 += max(0.0, t_upper - t_lower)
    master_x = d0 - master_local["m.n"].x
    master = cell.place("chain", master_x, l=l, **MASTER)
    t = master.terminals
    x_t, x_f = t["T.n"].x, t["F.n"].x
    cell.track("high", m - HALF, d0 + HALF)
    cell.riser(d0, t["m.n"].y - ENDCAP, TRACK_HIGH[1])
    cell.to_rail(t["VSS.n"])
    cell.to_rail(t["VDD.p"], endcap="horizontal")

    # ma to the master inverter, mb to the feedback
    cell.join(t["ma.n"], t["ma.p"])
    a_contact = t["A"].x - RISER_SHIFT
    cell.gate_contact(t["A"], "L3", x=a_contact)
    cell.level_wire("L3", t["ma.n"].x - HALF, a_contact)
    cell.join(t["mb.n"], t["mb.p"])
    b_contact = t["B"].x + COLUMN_SHIFT
    cell.gate_contact(t["B"], "L1", x=b_contact, endcap="horizontal")
    cell.level_wire("L1", b_contact, t["mb.n"].x + HALF)

    # Master clocks: cn from T's nMOS to F's pMOS under the ma riser; cp from F's nMOS along the
    # lower track to a column that rises into the VDD rail and runs to T's pMOS.
    cell.jog(t["T.n"], t["F.p"])
    cell.track_contact(t["F.n"], "low", x=x_f - COLUMN_SHIFT)
    cell.wiring.contact(cp_x, TRACK_LOW[0])
    cell.poly(cp_x - HALF - PAD, TRACK_LOW[0] - PAD, cp_x + HALF + PAD, TRACK_LOW[1] + PAD)
    cell.track("low", cp_x - HALF - R.M1_c1, x_f + HALF + R.M1_c1)
    cell.poly(cp_x - POLY_HALF, TRACK_LOW[1], cp_x + POLY_HALF, ROW_HEIGHT)
    cell.band(cp_x - POLY_HALF, x_t + POLY_HALF)

    # SLAVE LATCH
    slave = up.place("chain", x_f + slave_local["T.n"].x, mirror_axis=0.0, l=l, **SLAVE)
    v = slave.terminals
    up.to_rail(v["VSS.n"])
    up.to_rail(v["VDD.p"], endcap="horizontal")
    cell.cross(t["T.p"].x0, t["T.p"].x1, t["T.p"].y1, v["F.p"].y1)
    cell.cross(t["F.p"].x0, t["F.p"].x1, t["F.p"].y1, v["T.p"].y1)

    # sa to the slave inverter, sb to the feedback and the output inverter
    up.join(v["sa.n"], v["sa.p"])
    sa_contact = v["A"].x + RISER_SHIFT
    up.gate_contact(v["A"], "L3", x=sa_contact)
    up.level_wire("L3", v["sa.n"].x + HALF, sa_contact)
    up.join(v["sb.n"], v["sb.p"])
    sb_contact = v["B"].x - COLUMN_SHIFT
    up.gate_contact(v["B"], "L1", x=sb_contact, endcap="horizontal")
    up.level_wire("L1", v["sb.n"].x - HALF, sb_contact)

    # Slave clocks: cp from F's pMOS to T's nMOS under the sa riser, and on along the lane by the
    # upper VSS rail; cn from F's nMOS and T's pMOS along the upper row's two tracks.
    up.jog(v["T.n"], v["F.p"])
    up.to_lane(v["T.n"])
    up.track_contact(v["F.n"], "low", x=v["F.n"].x - COLUMN_SHIFT)
    up.track_contact(v["T.p"], "high")

    # OUTPUT INVERTER
    q_x = v["sb.n"].x - HALF - R.Cnt_c - R.Act_b
    output = up.place("inverter", q_x, mirror_axis=0.0, l=l, **OUTPUT)
    q = output.terminals
    up.to_rail(q["VSS"], endcap="horizontal")
    up.to_rail(q["VDD"])
    up.join(q["Y.n"], q["Y.p"])
    up.pin("Q", q["Y.n"].x - HALF, LEVEL1, q["Y.n"].x + HALF, LEVEL3 + CONT)
    q_contact = q["A"].x + RISER_SHIFT
    up.gate_contact(q["A"], "L1", x=q_contact)
    up.level_wire("L1", q_contact, v["sb.n"].x)

    # D INVERTERS
    # Both share their rail diffusion and stand left of the select gates by d_shift.
    d0_out = a0 - d_shift
    d1_out = d0_out + 2 * (local["B.n"].x - local["A.n"].x)
    inverter = plan("inverter", l=l, **INPUT).terminals
    first = up.place("inverter", d0_out + inverter["Y.n"].x, mirror_axis=0.0, l=l, **INPUT)
    e = first.terminals
    second = up.place("inverter", e["VSS"].x - inverter["VSS"].x, l=l, **INPUT)
    f = second.terminals
    up.to_rail(e["VSS"], endcap="horizontal")
    up.to_rail(e["VDD"], endcap="horizontal")
    for out in (e, f):
        up.riser(out["Y.n"].x, out["Y.n"].y - ENDCAP, TRACK_HIGH[1])
        up.poly_contact(out["Y.n"].x, TRACK_HIGH[0], endcap="horizontal")
    # The D0 and D1 pins are bars across the shared rail diffusion, one at L1 and one at L3.
    bar = (e["Y.n"].x + HALF + R.M1_b, f["Y.n"].x - HALF - R.M1_b)
    for gate, level, x in ((e["A"], "L1", e["A"].x + RISER_SHIFT), (f["A"], "L3", f["A"].x - RISER_SHIFT)):
        up.gate_contact(gate, level, x=x)
    for name, y in (("D0", LEVEL1), ("D1", LEVEL3)):
        up.wiring.metal(bar[0], y - ENDCAP, bar[1], y + CONT + ENDCAP)
        up.pin(name, bar[0], y - ENDCAP, bar[1], y + CONT + ENDCAP)

    # D0N AND D1N ACROSS THE VDD RAIL
    top = cell.height
    cell.riser(a0, g0["A.n"].y - ENDCAP, TRACK_HIGH[1])
    cell.poly_contact(a0, TRACK_HIGH[0], endcap="horizontal")
    cell.band(d0_out - POLY_HALF, a0 + POLY_HALF, y=LANE_D0)
    cell.shared.box("GatPoly", d0_out - POLY_HALF, LANE_D0, d0_out + POLY_HALF, top - TRACK_HIGH[0])
    cell.join(g1["A.n"], g1["A.p"])
    cell.poly_contact(d1_x, "L2")
    cell.wiring.metal(a1, LEVEL2 - ENDCAP, d1_x, LEVEL2 + CONT + ENDCAP)
    cell.band(d1_out - POLY_HALF, d1_x + POLY_HALF, y=LANE_D1)
    cell.poly(d1_x - POLY_HALF, LEVEL2, d1_x + POLY_HALF, LANE_D1 + R.Gat_a)
    cell.shared.box("GatPoly", d1_out - POLY_HALF, LANE_D1, d1_out + POLY_HALF, top - TRACK_HIGH[0])

    # CLOCK INVERTERS
    # mb comes up beside the slave's mb end, and cp comes down from the lane by the upper VSS rail,
    # at the same x but from the other side of the channel.
    join_x = clear_of(v["mb.n"].x + HALF + R.Cnt_c)
    clock = up.place("chain", join_x + POLY_HALF + R.Gat_d, l=l, **CLOCK)
    k = clock.terminals
    up.to_rail(k["VSS.n"], endcap="horizontal")
    up.to_rail(k["VDD.p"], endcap="horizontal")
    up.join(k["cp.n"], k["cp.p"])
    up.join(k["cn.n"], k["cn.p"])
    g_contact = k["G"].x + RISER_SHIFT
    up.gate_contact(k["G"], "L3", x=g_contact)
    up.level_wire("L3", g_contact, k["cn.n"].x)
    clk_contact = k["CLK"].x - RISER_SHIFT
    up.gate_contact(k["CLK"], "L1", x=clk_contact)
    up.riser(clk_contact, LEVEL1 - ENDCAP, LEVEL2 + CONT)
    up.pin("CLK", clk_contact - HALF, LEVEL1 - ENDCAP, clk_contact + HALF, LEVEL2 + CONT)
    # Both track contacts of G keep M1.b from the rail risers of the shared diffusion.
    g_track = k["G"].x - (HALF + R.M1_c1 + R.M1_b + HALF - (k["VSS.n"].x - k["G"].x))
    up.track_contact(k["G"], "low", x=g_track)
    up.track_contact(k["G"], "high", x=g_track)
    up.track("low", v["F.n"].x - COLUMN_SHIFT - HALF - R.M1_c1, g_track + HALF + R.M1_c1)
    up.track("high", v["T.p"].x - HALF - R.M1_c1, g_track + HALF + R.M1_c1)

    # cp from the slave's T along the upper lane
    up.lane(v["T.n"].x0, join_x + POLY_HALF)
    up.poly(join_x - POLY_HALF, LANE[0], join_x + POLY_HALF, LEVEL1)
    cp_contact = v["mb.n"].x + HALF + R.M1_b + HALF
    up.poly_contact(cp_contact, "L1")
    up.wiring.metal(cp_contact, LEVEL1 - ENDCAP, k["cp.n"].x, LEVEL1 + CONT + ENDCAP)

    # mb from the master's end, along the VDD rail to beside the slave's end
    mb_x = clear_of(t["mb.n"].x + HALF + R.Cnt_c)
    cell.poly_contact(mb_x, "L2", endcap="horizontal")
    cell.level_wire("L2", t["mb.n"].x, mb_x)
    cell.poly(mb_x - POLY_HALF, LEVEL2, mb_x + POLY_HALF, ROW_HEIGHT)
    cell.band(join_x - POLY_HALF, mb_x + POLY_HALF)
    cell.shared.box("GatPoly", join_x - POLY_HALF, ROW_HEIGHT - POLY_HALF, join_x + POLY_HALF, top - LEVEL3)
    up.join(v["mb.n"], v["mb.p"])
    mb_contact = k["cp.n"].x - HALF - R.M1_b - HALF
    up.poly_contact(mb_contact, "L3")
    up.wiring.metal(v["mb.n"].x, LEVEL3 - ENDCAP, mb_contact, LEVEL3 + CONT + ENDCAP)
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ebp_ser2_1.gds"
    print(build().write(output))
