import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isobleed.draw import Canvas, Gate, input_pins, nearest_track, snap, tracks, via_halves, write_cell

NAME = "isb_dor8_fl_1"


def build(record):
    c = Canvas(record["name"])
    r, t = c.rules, c.template
    dev = record["devices"]
    leg = dev["MA"]
    inputs = int(record["inputs"])
    pitch = t["devices"]["poly_pitch"]
    margin = t["devices"]["edge_margin"]
    end = r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]
    wire = r["M1.a"]
    space = r["M1.b"]
    cap = r["M1.c1"]

    # pull-down row: legs with VSS and DYN on alternate islands, then the output NMOS
    x0 = margin + end + leg["l"] / 2
    items = ["VSS"]
    for i in range(inputs):
        items += [Gate(f"A{i}", leg["w"], leg["l"]), "DYN" if i % 2 == 0 else "VSS"]
    items += [Gate("DYN", dev["MIN"]["w"], dev["MIN"]["l"], "MIN"), "Z"]
    n_bottom = t["devices"]["nmos_bottom"]
    align = {k: ("top" if net == "DYN" else "bottom") for k, net in enumerate(items[0::2])}
    ngates, nislands = c.chain("n", x0, items, n_bottom, align=align)
    legs, min_gate = ngates[:inputs], ngates[inputs]
    n_top = max(g.top for g in ngates)

    # pull-up row above the output NMOS
    pmos = [
        "Z", Gate("DYN", dev["MIP"]["w"], dev["MIP"]["l"], "MIP"),
        "VDD", Gate("Z", dev["MK"]["w"], dev["MK"]["l"], "MK"),
        "DYN", Gate("CLK", dev["MPRE"]["w"], dev["MPRE"]["l"], "MPRE"), "VDD",
    ]
    palign = {k: ("top" if net == "VDD" else "bottom") for k, net in enumerate(pmos[0::2])}
    # two contacts on the first VDD island keep its strap clear of the upper DYN contact
    pgates, pislands = c.chain("p", min_gate.x, pmos, t["devices"]["pmos_top"], align=palign, count={1: 2})
    mip, mk, mpre = pgates
    p_z, p_vdd1, p_dyn, p_vdd2 = pislands

    right = max(i.right for i in pislands + nislands) + margin
    sites = -(-round(right * 1000) // round(t["row"]["site"] * 1000))
    c.row(sites)

    # rails
    height = t["row"]["height"]
    for island in nislands:
        if island.net == "VSS":
            c.vwire(island.x, 0, island.contacts[-1][1] + cap)
    for island in pislands:
        if island.net == "VDD":
            c.vwire(island.x, island.contacts[0][0] - cap, height)

    # DYN strap above the legs, into a contact on the inverter gate
    vss_top = max(i.contacts[-1][1] + cap for i in nislands if i.net == "VSS")
    strap = (vss_top + space, vss_top + space + wire)
    dyn_low = (min_gate.x - 0.1, snap(n_top + r["Cnt.e"] + r["Cnt.a"] / 2))
    c.poly(min_gate.x - min_gate.l / 2, n_top, min_gate.x + min_gate.l / 2, mip.bottom)
    c.poly_contact(*dyn_low)
    first_dyn = next(i for i in nislands if i.net == "DYN")
    c.metal(first_dyn.x - wire / 2, strap[0], dyn_low[0] + wire / 2, strap[1])
    for island in nislands:
        if island.net == "DYN":
            c.vwire(island.x, island.contacts[0][0] - cap, strap[1])
    c.vwire(dyn_low[0], strap[0], dyn_low[1])

    # Z: output drains joined by a jog that also reaches the keeper gate
    pins = t["pins"]
    n_z = nislands[-1]
    jog_y = snap(dyn_low[1] + r["Cnt.a"] / 2 + cap + space + wire / 2)
    c.vwire(n_z.x, n_z.contacts[0][0] - cap, jog_y + wire / 2)
    c.vwire(p_z.x, jog_y - wire / 2, p_z.contacts[-1][1] + cap)
    c.poly(mk.x - mk.l / 2, jog_y, mk.x + mk.l / 2, mk.bottom)
    c.poly_contact(mk.x, jog_y, cap="x")
    c.hwire(jog_y, p_z.x - wire / 2, mk.x + r["Cnt.a"] / 2 + cap)
    along, across = via_halves(r)
    width = sites * t["row"]["site"]
    clk_track = nearest_track(mk.x + r["Cnt.a"] / 2 + cap + space + along, width - space / 2 - along,
                              pins["track_pitch_x"], mpre.x)
    clk_left = min(mpre.x - wire / 2, clk_track - along)
    z_track = nearest_track(n_z.x - wire / 2 + along, clk_left - space - along, pins["track_pitch_x"], mk.x)
    z_y = tracks(0, jog_y - wire / 2 - across, pins["track_pitch_y"])[-1]
    c.pin("Z", n_z.x - wire / 2, z_y - across, z_track + along, jog_y + wire / 2)

    # DYN to the precharge and keeper drains, through a second contact on the inverter gate
    dyn_high = (mip.x + 0.1, snap(mip.bottom - r["Cnt.e"] - r["Cnt.a"] / 2))
    c.poly_contact(*dyn_high)
    c.hwire(dyn_high[1], dyn_high[0] - wire / 2, p_dyn.x + wire / 2)
    c.vwire(p_dyn.x, dyn_high[1], p_dyn.contacts[-1][1] + cap)
    c.poly(mk.x - mk.l / 2, jog_y, mk.x + mk.l / 2, mk.bottom)

    # CLK below the precharge device, in the free NMOS half
    clk_y = 3 * pins["track_pitch_y"]
    clk_contact = snap(clk_y + 0.09)
    c.poly(mpre.x - mpre.l / 2, clk_contact, mpre.x + mpre.l / 2, mpre.bottom)
    c.poly_contact(mpre.x, clk_contact)
    clk_pad = (clk_y - 0.2, clk_contact + r["Cnt.a"] / 2 + cap)
    c.pin("CLK", clk_left, clk_pad[0], max(mpre.x + wire / 2, clk_track + along), clk_pad[1])

    # input pins on two levels above the DYN strap
    # odd inputs on the lower level, so that the last leg keeps clear of the pull-up row
    level1 = (1.48, 1.80)
    level2 = (level1[1] + space, level1[1] + space + 0.40)
    levels = [(level2, snap(level2[0] + 0.2)), (level1, snap(level1[0] + 0.1))]
    z_left = p_z.x - wire / 2 - space
    last = legs[-1]
    bounds = {
        last.net: (last.x - 0.1 - r["Cnt.a"] / 2 - cap - 0.4, z_left),
        legs[-2].net: (legs[-2].x - (legs[-1].x - legs[-3].x - space) / 2, z_left),
    }
    input_pins(c, legs, n_top, levels, bounds=bounds, shifts={last.net: -0.1})
    return c


if __name__ == "__main__":
    write_cell(NAME, build)
