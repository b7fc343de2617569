import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "pcells"))

from ebp import plan  # noqa: E402
from ebp.cell import ENDCAP, CellBuilder  # noqa: E402
from ebp.frame import (CONT, LANE, LEVEL1, LEVEL2, LEVEL3, POLY_MID, ROW_HEIGHT,  # noqa: E402
                       TRACK_HIGH, TRACK_LOW)
from ebp.rules import RULES as R  # noqa: E402

# SIZES, in um, as the schematic gives them, by device (XM... in the comments), one finger each.
LENGTH = 0.13
INPUT = {
    "A": {"wn": 0.30, "wp": 0.30},  # XMNA, XMPA
    "B": {"wn": 0.30, "wp": 0.30},  # XMNB, XMPB
    "BB": {"wn": 0.30, "wp": 0.30},  # XMNBB, XMPBB
}
XNOR = {
    "G0": {"wn": 0.30, "wp": 0.30},  # XMNG0, XMPG0: passes bn
    "G1": {"wn": 0.30, "wp": 0.30},  # XMNG1, XMPG1: passes bb
}
CLOCK = {"CLK.n": 0.58, "CLK.p": 0.30,  # XMNC, XMPC
         "G.n": 0.30, "G.p": 0.64}  # XMNCC, XMPCC
MASTER = {"T.n": 0.30, "T.p": 0.30,  # XMNMT, XMPMT
          "I.n": 0.58, "I.p": 0.97,  # XMNMI, XMPMI
          "F.n": 0.30, "F.p": 0.30,  # XMNMC, XMPMC
          "B.n": 0.30, "B.p": 0.30,  # XMNMF, XMPMF
          "R.n": 0.30, "R.p": 0.30}  # XMNMR, XMPMR
SLAVE = {"T.n": 0.58, "T.p": 0.64,  # XMNST, XMPST
         "SI.n": 0.58, "SI.p": 0.80,  # XMNSI, XMPSI
         "SR.n": 0.58, "SR.p": 0.30,  # XMNSR, XMPSR
         "F.n": 0.30, "F.p": 0.30,  # XMNSC, XMPSC
         "B.n": 0.30, "B.p": 0.30}  # XMNSF, XMPSF
OUTPUT = {"wn": 0.58, "wp": 0.97}  # XMNQ, XMPQ

ORIGIN = 0.12
# A gate contact beside a riser moves this far from it, within the next column's Gat.b.
RISER_SHIFT = 0.1
# A contact beside a column 0.31 um away moves this far from it.
COLUMN_SHIFT = 0.085
HALF = CONT / 2
PAD = R.Cnt_d
PITCH = HALF + R.M1_b + HALF
POLY_HALF = R.Gat_a / 2
# A contact with its Metal1 endcaps left and right reaches this far from its centre.
WIDE = HALF + ENDCAP
# GatPoly lanes under the VDD rail, one above the other: the lower one stays clear of the ntap,
# the upper one cuts it.
LANE_D0 = TRACK_HIGH[1] + PAD - R.Gat_a
LANE_D1 = LANE_D0 + R.Gat_a + R.Gat_b
BAND = ROW_HEIGHT - POLY_HALF


def w(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def clear_of(activ_edge):
    """Centre of a GatPoly line that keeps Gat.d from an Activ edge to its left."""
    return activ_edge + R.Gat_d + POLY_HALF


def master_rows(fb, br):
    """The master latch as one chain: its TG, the clocked device of the feedback NAND2, the NAND2's
    mb and RESET_B devices. The pMOS of mb and RESET_B are in parallel, so mfq is mfp again."""
    m = MASTER
    return {"n": f"x T.n:{w(m['T.n'])} ma F.n:{w(m['F.n'])} ~{w(fb)} B:{w(m['B.n'])} ~{w(br)} R:{w(m['R.n'])} VSS",
            "p": f"x T.p:{w(m['T.p'])} ma F.p:{w(m['F.p'])} mfp B:{w(m['B.p'])} VDD R:{w(m['R.p'])} mfq"}


def slave_rows():
    """The slave latch and its forward NAND2 as one chain: its TG, the clocked device of the feedback,
    the feedback's sb device, and the NAND2's RESET_B and sa devices."""
    s = SLAVE
    return {"n": f"mb T.n:{w(s['T.n'])} sa F.n:{w(s['F.n'])} ~0.35 B:{w(s['B.n'])} VSS SR:{w(s['SR.n'])} ~ "
                 f"SI:{w(s['SI.n'])} sb",
            "p": f"mb T.p:{w(s['T.p'])} sa F.p:{w(s['F.p'])} ~0.35 B:{w(s['B.p'])} VDD SR:{w(s['SR.p'])} sb "
                 f"SI:{w(s['SI.p'])} VDD0"}


def clock_rows():
    c = CLOCK
    return {"n": f"cp G:{w(c['G.n'])} VSS CLK:{w(c['CLK.n'])} cn",
            "p": f"cp G:{w(c['G.p'])} VDD CLK:{w(c['CLK.p'])} cn"}


def build():
    cell = CellBuilder("ebp_xdfrbpq_1", rows=2)
    up = cell.upper
    l = LENGTH
    top = cell.height

    # B AND A INVERTERS, one chain sharing their rail diffusion: bn leaves at the cell's side and
    # an meets the TGs.
    b, a = INPUT["B"], INPUT["A"]
    pair = cell.place("chain", ORIGIN, l=l, n=f"bn B:{w(b['wn'])} VSS A:{w(a['wn'])} an",
                      p=f"bn B:{w(b['wp'])} VDD A:{w(a['wp'])} an")
    q = pair.terminals
    e = {"Y.n": q["bn.n"], "VSS": q["VSS.n"], "VDD": q["VDD.p"], "A": q["B"]}
    s = {"Y.n": q["an.n"], "Y.p": q["an.p"], "A": q["A"]}
    bn_x = e["Y.n"].x
    cell.to_rail(e["VSS"], endcap="horizontal")
    cell.to_rail(e["VDD"], endcap="horizontal")
    cell.join(s["Y.n"], s["Y.p"])
    sn_contact = s["A"].x1 + R.Gat_b + PAD + HALF
    sn_y = POLY_MID + POLY_HALF - HALF

    # TRANSMISSION GATES, one chain sharing x: the first passes bn, steered by an on its nMOS and
    # A on its pMOS, the second bb, steered by A and an.
    g, h = XNOR["G0"], XNOR["G1"]
    wall = max(sn_contact + PITCH, pair.extent()[1] + R.Act_b + R.Cnt_c + HALF)
    tgs = cell.place("chain", wall - (R.Cnt_c + HALF), l=l,
                     n=f"bn C0:{w(g['wn'])} x C1:{w(h['wn'])} bb", p=f"bn CB0:{w(g['wp'])} x CB1:{w(h['wp'])} bb")
    u = tgs.terminals
    g0 = {"A.n": u["bn.n"], "A.p": u["bn.p"], "B.n": u["x.n"], "B.p": u["x.p"], "C": u["C0"], "CB": u["CB0"]}
    g1 = {"A.n": u["bb.n"], "A.p": u["bb.p"], "C": u["C1"], "CB": u["CB1"]}
    a0, a1 = g0["A.n"].x, g1["A.n"].x

    # INPUT A: a bar at L3 across the shared rail diffusion, GatPoly at L3 from the A inverter's gate
    # to the first TG's pMOS, and the lane along the lower VSS rail to the second TG's nMOS, so that
    # the channel between the TGs is free for x's riser.
    bar = (e["Y.n"].x + HALF + R.M1_b, s["Y.n"].x - HALF - R.M1_b)
    a_contact = s["Y.n"].x - HALF - R.M1_b - HALF
    cell.gate_contact(s["A"], "L3", x=a_contact)
    cell.wiring.metal(bar[0], LEVEL3 - ENDCAP, bar[1], LEVEL3 + CONT + ENDCAP)
    cell.pin("A", bar[0], LEVEL3 - ENDCAP, bar[1], LEVEL3 + CONT + ENDCAP)
    line = LEVEL3 + HALF - POLY_HALF
    cell.poly(s["A"].x0, line, g0["CB"].x1, line + R.Gat_a)
    cell.poly(g0["CB"].x0, line, g0["CB"].x1, g0["CB"].y0)
    cell.to_lane(s["A"])
    cell.to_lane(g1["C"])
    cell.lane(s["A"].x0, g1["C"].x1)

    # INVERSE AN
    cell.poly_contact(sn_contact, sn_y)
    cell.wiring.metal(s["Y.n"].x - HALF, sn_y, sn_contact, sn_y + CONT)
    c1, c2 = g0["C"], g1["CB"]
    cell.poly(c1.x0, c1.y1, c1.x1, POLY_MID + R.Gat_a)
    cell.poly(sn_contact - HALF - PAD, POLY_MID, c2.x1, POLY_MID + R.Gat_a)
    cell.poly(c2.x0, POLY_MID, c2.x1, c2.y0)

    # INPUT B, a bar at L1 across the shared rail diffusion
    cell.gate_contact(e["A"], "L1", x=e["A"].x + RISER_SHIFT)
    cell.wiring.metal(bar[0], LEVEL1 - ENDCAP, bar[1], LEVEL1 + CONT + ENDCAP)
    cell.pin("B", bar[0], LEVEL1 - ENDCAP, bar[1], LEVEL1 + CONT + ENDCAP)

    # BN: a contact above its riser at the cell's side, a lane clear of the ntap to the first TG,
    # and a column up across the VDD rail into the gate of the B' inverter.
    cell.riser(bn_x, e["Y.n"].y - ENDCAP, TRACK_HIGH[1])
    cell.poly_contact(bn_x, TRACK_HIGH[0], endcap="horizontal")
    cell.poly(bn_x - POLY_HALF, LANE_D0, a0 + POLY_HALF, LANE_D0 + R.Gat_a)
    cell.riser(a0, g0["A.n"].y - ENDCAP, TRACK_HIGH[1])
    cell.poly_contact(a0, TRACK_HIGH[0], endcap="horizontal")

    # B' INVERTER, in the upper row at the cell's side
    bb_inv = up.place("inverter", ORIGIN, l=l, **INPUT["BB"])
    f = bb_inv.terminals
    up.to_rail(f["VSS"])
    up.to_rail(f["VDD"])
    cell.poly(bn_x - POLY_HALF, TRACK_HIGH[0] + CONT, bn_x + POLY_HALF, BAND + R.Gat_a)
    cell.band(bn_x - POLY_HALF, f["A"].x1)
    cell.cross(f["A"].x0, f["A"].x1, BAND, f["A"].y1)

    # BB, from the B' inverter's output down along the lane under the VDD rail to beside TG1's end
    # (the landing), so that the TGs' node x keeps both tracks.
    bb_x = f["A"].x1 + R.Gat_b + PAD + HALF
    up.riser(f["Y.n"].x, f["Y.n"].y - ENDCAP, TRACK_HIGH[1])
    up.track("high", f["Y.n"].x - HALF, bb_x + WIDE)
    up.poly_contact(bb_x, TRACK_HIGH[0], endcap="horizontal")
    cell.join(g1["A.n"], g1["A.p"])
    d1_x = clear_of(a1 + HALF + R.Cnt_c)
    cell.poly_contact(d1_x, "L2")
    cell.wiring.metal(a1, LEVEL2 - ENDCAP, d1_x, LEVEL2 + CONT + ENDCAP)
    cell.band(bb_x - POLY_HALF, d1_x + POLY_HALF, y=LANE_D1)
    cell.poly(d1_x - POLY_HALF, LEVEL2, d1_x + POLY_HALF, LANE_D1 + R.Gat_a)
    cell.shared.box("GatPoly", bb_x - POLY_HALF, LANE_D1, bb_x + POLY_HALF, top - TRACK_HIGH[0])

    # NODE X, joined between the TGs and on to the master along the upper track, so that the lower
    # track stays free for RESET_B.
    m = g0["B.n"].x
    cell.riser(m, g0["B.n"].y - ENDCAP, TRACK_HIGH[1])

    # LATCH POSITIONS
    # The slave stands over the master with its F over the master's T and its T over the master's
    # F. Its SR column comes down across the VDD rail to RESET_B's contact on the lower track,
    # right of x's riser; cp's column stands right of it, clear of the master's x end.
    slave_plan = plan("chain", l=l, **slave_rows())
    v_local = slave_plan.terminals
    sr_back = v_local["SR"].x - v_local["F.n"].x
    probe = plan("chain", l=l, **master_rows(R.Gat_b, R.Gat_b))
    x_end = probe.terminals["T.n"].x - probe.extent()[0]
    # RESET_B's column clears bb's landing, and cp's lane clears RESET_B's pad.
    reset_least = d1_x + HALF + PAD + R.Gat_b + POLY_HALF
    lane_gap = HALF + PAD + R.Gat_b + POLY_HALF
    column_gap = POLY_HALF + R.Gat_d + x_end
    x_t = max(reset_least + sr_back, reset_least + lane_gap + column_gap)
    # the slave's left end and the output inverter stay clear of the B' inverter and bb's contact
    q_plan = plan("inverter", l=l, **OUTPUT)
    q_span = q_plan.extent()[1] - q_plan.extent()[0]
    slave_left = x_t - (v_local["F.n"].x - slave_plan.extent()[0])
    q_least = max(bb_inv.extent()[1] + R.Act_b, bb_x + HALF + PAD + R.Gat_d)
    x_t += max(0.0, q_least + q_span + R.Act_b - slave_left)
    reset_x = x_t - sr_back
    cp_x = x_t - column_gap
    if cp_x < reset_x + lane_gap - 1e-9:
        raise ValueError("cp's column does not fit between RESET_B's and the master")

    # The master's B column comes up beside the slave's mb end (mb's join), and RESET_B's pad on
    # the master's R sits between B and the VSS riser.
    mb_back = v_local["F.n"].x - v_local["mb.n"].x
    join_x = clear_of(x_t + mb_back + HALF + R.Cnt_c)
    f_from_t = probe.terminals["F.n"].x - probe.terminals["T.n"].x
    fb = round(join_x - (x_t + f_from_t) - l, 3)
    r_back = (POLY_HALF + R.Cnt_f + HALF) - (HALF + R.M1_b + WIDE)
    br = round(POLY_HALF + R.Gat_b + PAD + HALF - r_back - l, 3)
    rows = master_rows(fb, br)

    # MASTER LATCH
    m_plan = plan("chain", l=l, **rows)
    master = cell.place("chain", x_t - m_plan.terminals["T.n"].x, l=l, **rows)
    t = master.terminals
    x_f = t["F.n"].x
    # x on the upper track, from the TGs' node to the master's TG
    cell.track("high", m - HALF, t["x.n"].x + HALF)
    cell.riser(t["x.n"].x, t["x.n"].y - ENDCAP, TRACK_HIGH[1])
    cell.to_rail(t["VSS.n"])
    cell.to_rail(t["VDD.p"], endcap="horizontal")
    cell.join(t["ma.n"], t["ma.p"])

    # Master clocks: cn from T's nMOS to F's pMOS under the ma riser; cp from F's nMOS along the
    # lane by the lower VSS rail to a column that rises into the VDD rail and runs to T's pMOS.
    cell.jog(t["T.n"], t["F.p"])
    cell.to_lane(t["F.n"])
    cell.lane(cp_x - POLY_HALF, t["F.n"].x1)
    cell.poly(cp_x - POLY_HALF, LANE[0], cp_x + POLY_HALF, ROW_HEIGHT)
    cell.band(cp_x - POLY_HALF, x_t + POLY_HALF)

    # mfq is mfp again: both ends come down to L3.
    for name in ("mfp.p", "mfq.p"):
        cell.diff_riser(t[name], LEVEL3)
    cell.level_wire("L3", t["mfp.p"].x - HALF, t["mfq.p"].x + HALF)

    # RESET_B: the lower track from the SR column to a contact on the master's R
    r_contact = t["VSS.n"].x - HALF - R.M1_b - WIDE
    cell.track_contact(t["R"], "low", x=r_contact)
    cell.poly_contact(reset_x, TRACK_LOW[0], endcap="horizontal")
    cell.track("low", reset_x - WIDE, r_contact + WIDE)
    cell.pin("RESET_B", reset_x - WIDE, TRACK_LOW[0], r_contact + WIDE, TRACK_LOW[1])

    # MASTER INVERTER, after the latch: ma comes in at L2, mb goes back to B at L1.
    mi_local = plan("inverter", l=l, wn=MASTER["I.n"], wp=MASTER["I.p"])
    mi_x = master.extent()[1] + R.Act_b - mi_local.extent()[0]
    mi = cell.place("inverter", mi_x, l=l, wn=MASTER["I.n"], wp=MASTER["I.p"])
    i = mi.terminals
    cell.to_rail(i["VSS"], endcap="horizontal")
    cell.to_rail(i["VDD"], endcap="horizontal")
    cell.join(i["Y.n"], i["Y.p"])
    ma_contact = cell.gate_contact(i["A"], "L2", x=i["A"].x - RISER_SHIFT)
    cell.level_wire("L2", t["ma.n"].x - HALF, ma_contact)
    cell.gate_contact(t["B"], "L1", x=t["B"].x)
    cell.level_wire("L1", t["B"].x, i["Y.n"].x + HALF)

    # SLAVE LATCH
    slave = up.place("chain", x_f + v_local["T.n"].x, mirror_axis=0.0, l=l, **slave_rows())
    v = slave.terminals
    up.to_rail(v["VSS.n"])
    up.to_rail(v["VDD.p"], endcap="horizontal")
    up.to_rail(v["VDD0.p"], endcap="horizontal")
    cell.cross(t["T.p"].x0, t["T.p"].x1, t["T.p"].y1, v["F.p"].y1)
    cell.cross(t["F.p"].x0, t["F.p"].x1, t["F.p"].y1, v["T.p"].y1)
    up.join(v["sa.n"], v["sa.p"])

    # OUTPUT INVERTER, mirrored left of the slave, so that its gate faces the NAND2's sb
    output = up.place("inverter", slave.extent()[0] - R.Act_b, mirror_axis=0.0, l=l, **OUTPUT)
    o = output.terminals
    up.to_rail(o["VSS"], endcap="horizontal")
    up.to_rail(o["VDD"], endcap="horizontal")
    up.join(o["Y.n"], o["Y.p"])
    up.pin("Q", o["Y.n"].x - HALF, LEVEL1, o["Y.n"].x + HALF, LEVEL3 + CONT)

    # sa to the NAND2's SI at L1, sb on L3 from the NAND2's two contacts to the feedback's B and the
    # output inverter.
    sa_contact = v["sb.n"].x + HALF + R.M1_b + HALF
    up.gate_contact(v["SI"], "L1", x=sa_contact)
    up.level_wire("L1", sa_contact, v["sa.n"].x + HALF)
    up.diff_riser(v["sb.n"], LEVEL3 + CONT)
    up.diff_riser(v["sb.p"], LEVEL3)
    q_contact = o["Y.n"].x + HALF + R.M1_b + WIDE
    sb_contact = v["B"].x - COLUMN_SHIFT
    up.gate_contact(o["A"], "L3", x=q_contact, endcap="horizontal")
    up.gate_contact(v["B"], "L3", x=sb_contact, endcap="horizontal")
    up.level_wire("L3", q_contact, sb_contact)
    # RESET_B: the NAND2's SR comes down across the VDD rail to its contact on the lower track.
    cell.cross(reset_x - POLY_HALF, reset_x + POLY_HALF, TRACK_LOW[0], v["SR"].y1)

    # Slave clocks: cp from F's pMOS to T's nMOS under the sa riser, and on along the lane by the
    # upper VSS rail; cn from F's nMOS and T's pMOS along the upper row's two tracks.
    up.jog(v["T.n"], v["F.p"])
    up.to_lane(v["T.n"])
    up.track_contact(v["F.n"], "low", x=v["F.n"].x - COLUMN_SHIFT)
    up.track_contact(v["T.p"], "high")

    # CLOCK INVERTERS
    clock = up.place("chain", join_x + POLY_HALF + R.Gat_d, l=l, **clock_rows())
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

    # MB: the master's B column goes on up across the VDD rail beside the slave's mb end.
    cell.cross(t["B"].x0, t["B"].x1, t["B"].y1, LEVEL3)
    up.join(v["mb.n"], v["mb.p"])
    mb_contact = k["cp.n"].x - HALF - R.M1_b - HALF
    up.poly_contact(mb_contact, "L3")
    up.wiring.metal(v["mb.n"].x, LEVEL3 - ENDCAP, mb_contact, LEVEL3 + CONT + ENDCAP)
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ebp_xdfrbpq_1.gds"
    print(build().write(output))
