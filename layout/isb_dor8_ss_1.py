import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isobleed.draw import Canvas, Gate, input_pins, snap, tracks, via_halves, write_cell

NAME = "isb_dor8_ss_1"


def build(record):
    c = Canvas(record["name"])
    r, t = c.rules, c.template
    dev = record["devices"]
    leg = dev["MA"]
    inputs = int(record["inputs"])
    margin = t["devices"]["edge_margin"]
    end = r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]
    wire = r["M1.a"]
    space = r["M1.b"]
    cap = r["M1.c1"]
    contact = r["Cnt.a"]
    pad_half = contact / 2 + r["Cnt.d"]
    rail = t["rails"]["width"] / 2
    height = t["row"]["height"]
    pins = t["pins"]

    # FOOT strap just above the VSS rail, under the legs
    # a rail wider than M1.e_w keeps M1.e from a long parallel line
    foot = (rail + r["M1.e"], rail + r["M1.e"] + wire)
    foot_y = (foot[0] + foot[1]) / 2

    # MN sits higher than the legs, so that its gate takes FOOT from the strap below it
    mn_bottom = snap(foot_y + contact / 2 + r["Cnt.e"])
    x_mn = margin + end + dev["MN"]["l"] / 2
    mn_gates, mn_islands = c.chain(
        "n", x_mn, ["STK", Gate("FOOT", dev["MN"]["w"], dev["MN"]["l"], "MN"), "DYN"], mn_bottom,
        align={0: "top", 1: "top"})
    mn = mn_gates[0]
    n_stk, n_dyn = mn_islands

    # a GatPoly jumper carries FOOT past the DYN strap, between the MN island and the legs
    x_jumper = snap(mn.x + mn.l / 2 + end + r["Gat.d"] + pad_half)
    x0 = snap(x_jumper + pad_half + r["Gat.d"] + end + leg["l"] / 2)

    # legs with FOOT and DYN on alternate islands, the clocked bleeder and the output NMOS
    # low enough for the FOOT contacts, high enough that DYN contacts at the top clear the FOOT strap
    legs_bottom = max(t["devices"]["nmos_bottom"], snap(foot[1] + space + cap + contact + r["Cnt.c"] - leg["w"]))
    items = ["FOOT"]
    for i in range(inputs):
        items += [Gate(f"A{i}", leg["w"], leg["l"]), "DYN" if i % 2 == 0 else "FOOT"]
    items += [Gate("CLK", dev["M1"]["w"], dev["M1"]["l"], "M1"), "VSS",
              Gate("DYN", dev["MIN"]["w"], dev["MIN"]["l"], "MIN"), "Z"]

    # pull-up row: precharge over the bleeder, so both share one CLK line
    pmos = [
        "VDD", Gate("CLK", dev["MPRE"]["w"], dev["MPRE"]["l"], "MPRE"),
        "DYN", Gate("Z", dev["MK"]["w"], dev["MK"]["l"], "MK"),
        "VDD", Gate("DYN", dev["MIP"]["w"], dev["MIP"]["l"], "MIP"), "Z",
    ]
    # place the NMOS row once to learn where the bleeder lands, then hang the PMOS row from it
    probe = Canvas(record["name"], c.rules, c.template)
    probe_gates, _ = probe.chain("n", x0, items, legs_bottom)
    x_m1 = probe_gates[inputs].x
    palign = {k: ("top" if net == "VDD" else "bottom") for k, net in enumerate(pmos[0::2])}
    pgates, pislands = c.chain("p", x_m1, pmos, t["devices"]["pmos_top"], align=palign, count={2: 2})
    mpre, mk, mip = pgates
    p_vdd1, p_dyn, p_vdd2, p_z = pislands

    align = {k: ("top" if net in ("DYN", "Z") else "bottom") for k, net in enumerate(items[0::2])}
    ngates, nislands = c.chain("n", x0, items, legs_bottom, align=align, at={inputs + 1: mip.x})
    legs, m1, min_gate = ngates[:inputs], ngates[inputs], ngates[inputs + 1]
    n_vss, n_z = nislands[-2], nislands[-1]
    legs_top = max(g.top for g in legs)

    # MP above MN, sharing the STK column
    mp_gates, mp_islands = c.chain(
        "p", mn.x, ["STK", Gate("DYN", dev["MP"]["w"], dev["MP"]["l"], "MP"), "FOOT"], t["devices"]["pmos_top"],
        align={0: "bottom", 1: "bottom"})
    mp = mp_gates[0]
    p_stk, p_foot = mp_islands

    right = max(i.right for i in pislands + nislands) + margin
    sites = -(-round(right * 1000) // round(t["row"]["site"] * 1000))
    c.row(sites)

    # rails
    c.vwire(n_vss.x, 0, n_vss.contacts[-1][1] + cap)
    for island in pislands:
        if island.net == "VDD":
            c.vwire(island.x, island.contacts[0][0] - cap, height)

    # FOOT strap, MN gate contact below its Activ, and the jumper's lower end
    mn_contact = (mn.x, foot_y)
    c.poly(mn.x - mn.l / 2, foot_y, mn.x + mn.l / 2, mn.bottom)
    c.poly_contact(*mn_contact, cap="x")
    c.poly_contact(x_jumper, foot_y, cap="x")
    foot_islands = [i for i in nislands if i.net == "FOOT"]
    c.metal(mn.x - contact / 2, foot[0], foot_islands[-1].x + wire / 2, foot[1])
    for island in foot_islands:
        c.vwire(island.x, foot[0], island.contacts[-1][1] + cap)

    # DYN strap over the legs, from MN's drain to a contact on the output gate
    dyn_strap = (max(i.contacts[-1][1] + cap for i in foot_islands) + space, 0)
    dyn_strap = (dyn_strap[0], dyn_strap[0] + wire)
    dyn_low = (min_gate.x - 0.1, snap(max(min_gate.top, m1.top) + r["Cnt.e"] + contact / 2))
    c.poly(min_gate.x - min_gate.l / 2, min_gate.top, min_gate.x + min_gate.l / 2, mip.bottom)
    c.poly_contact(*dyn_low)
    c.metal(n_dyn.x - wire / 2, dyn_strap[0], dyn_low[0] + wire / 2, dyn_strap[1])
    c.vwire(dyn_low[0], dyn_strap[0], dyn_low[1])
    for island in nislands:
        if island.net == "DYN":
            c.vwire(island.x, island.contacts[0][0] - cap, dyn_strap[1])
    c.vwire(n_dyn.x, n_dyn.contacts[0][0] - cap, dyn_strap[1])

    # DYN from the precharge and keeper drains straight down to the strap
    c.vwire(p_dyn.x, dyn_strap[0], p_dyn.contacts[-1][1] + cap)

    # CLK: one GatPoly line through bleeder and precharge, contacted with a dog-leg off the DYN line
    c.poly(m1.x - m1.l / 2, m1.top, m1.x + m1.l / 2, mpre.bottom)
    clk_y = snap(dyn_strap[1] + space + contact / 2 + cap)
    clk_x = m1.x - 0.1
    c.poly_contact(clk_x, clk_y)
    clk_pad = (clk_y - contact / 2 - cap, 4 * pins["track_pitch_y"] + 0.12)
    clk_hi = p_dyn.x - wire / 2 - space
    along, across = via_halves(r)
    clk_track = tracks(0, clk_hi - along, pins["track_pitch_x"])[-1]
    clk_left = clk_track - along
    c.pin("CLK", clk_left, clk_pad[0], max(clk_x + contact / 2, clk_track + along), clk_pad[1])

    # Z: output drains in one column; a strap at a track height reaches the keeper gate
    z_y = 5 * pins["track_pitch_y"]
    z_contact = (mk.x + 0.1, snap(mip.bottom - r["Gat.d"] - pad_half))
    # the strap holds both the via's enclosure and the keeper contact's capped pad
    pad_reach = contact / 2 + cap
    z_strap = (min(z_y - across, z_contact[1] - pad_reach), max(z_y + across, z_contact[1] + pad_reach))
    c.poly(mk.x - mk.l / 2, z_contact[1], mk.x + mk.l / 2, mk.bottom)
    c.poly_contact(*z_contact)
    c.vwire(n_z.x, n_z.contacts[0][0] - cap, p_z.contacts[-1][1] + cap)
    c.pin("Z", z_contact[0] - contact / 2, z_strap[0], n_z.x + wire / 2, z_strap[1])

    # STK: straight up the left edge
    c.vwire(n_stk.x, n_stk.contacts[0][0] - cap, p_stk.contacts[-1][1] + cap)

    # MP gate takes DYN in the channel; the contact is moved off the STK column
    mp_contact = (mp.x + 0.1, snap(mn.top + r["Gat.c"] + space + pad_half))
    c.poly(mp.x - mp.l / 2, mp_contact[1], mp.x + mp.l / 2, mp.bottom)
    c.poly_contact(*mp_contact)
    c.vwire(n_dyn.x, dyn_strap[1], mp_contact[1] + contact / 2 + cap)
    c.metal(mp_contact[0] - contact / 2, mp_contact[1] - contact / 2, n_dyn.x, mp_contact[1] + contact / 2)

    # FOOT up through the jumper to the MP drain
    jumper_top = snap(dyn_strap[1] + space + contact / 2 + cap)
    c.poly(x_jumper - mn.l / 2, foot_y, x_jumper + mn.l / 2, jumper_top)
    c.poly_contact(x_jumper, jumper_top)
    foot_y_high = 6 * pins["track_pitch_y"]
    c.vwire(x_jumper, jumper_top, foot_y_high + wire / 2)
    c.hwire(foot_y_high, p_foot.x - wire / 2, x_jumper + wire / 2)
    c.vwire(p_foot.x, foot_y_high - wire / 2, p_foot.contacts[-1][1] + cap)

    # input pins: even inputs on the lower level
    level1 = (dyn_strap[1] + 0.28, dyn_strap[1] + 0.60)
    level1 = (min(level1[0], 1.48), 1.80)
    level2 = (level1[1] + space, level1[1] + space + 0.32)
    levels = [(level1, snap(level1[0] + 0.1)), (level2, snap(level2[0] + 0.2))]
    first, last = legs[0], legs[-1]
    reach = (legs[2].x - legs[0].x - space) / 2
    bounds = {
        first.net: (x_jumper + wire / 2 + space, first.x + reach),
        legs[-2].net: (legs[-2].x - reach, clk_left - space),
        last.net: (last.x - reach, p_dyn.x - wire / 2 - space),
    }
    input_pins(c, legs, legs_top, levels, bounds=bounds)
    return c


if __name__ == "__main__":
    write_cell(NAME, build)
