import argparse

import gdstk

# switches that another sizing may change, width and length in um
S_M = (0.3, 1.0)
S_M_STRONG = (2.0, 0.45)
S_M_INVERTER = (0.3, 1.0)
S_MC_N = (0.6, 0.5)
S_MC_P = (2.0, 0.5)

# reset switch
S_R_N = (0.5, 0.5)
S_R_P = (1.0, 0.5)

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "mim": (36, 0), "vmim": (129, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# diffusion between gates, contact, via and bus pitch
SD = 0.5
CONT = 0.16
VIA = 0.19
STRIP = 0.28
BUS = 0.3
BUS_PITCH = 0.65
GATE_HEAD = 0.45
ENDCAP = 0.18

cell = gdstk.Cell("sampler")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


def via(lower, upper, x, y, columns=1, rows=1):
    """Via stack from metal `lower` to metal `upper` centred on (x, y), with landing pads."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        name = VIAS[level]
        size, space = (0.42, 0.42) if name == "topvia1" else (VIA, 0.22 if columns * rows < 9 else 0.29)
        pitch = size + space
        width = columns * pitch - space
        height = rows * pitch - space
        for i in range(columns):
            for j in range(rows):
                vx = x - width / 2 + i * pitch
                vy = y - height / 2 + j * pitch
                rect(name, vx, vy, vx + size, vy + size)
        for metal in (METALS[level], METALS[level + 1]):
            margin = 0.42 if metal == "topmetal1" else 0.1 if name == "topvia1" else 0.055
            if metal not in (lower, upper):
                # a pad that only passes through must still meet the minimum area
                margin = max(margin, 0.21 - min(width, height) / 2)
            rect(metal, x - width / 2 - margin, y - height / 2 - margin,
                 x + width / 2 + margin, y + height / 2 + margin)


def contacts(x0, y0, x1, y1):
    """Column or row of contacts filling the box, centred."""
    pitch = CONT + 0.18
    columns = max(1, int((x1 - x0 - 2 * 0.07 + 0.18) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * 0.07 + 0.18) / pitch + 1e-6))
    width = columns * pitch - 0.18
    height = rows * pitch - 0.18
    cx0 = snap((x0 + x1 - width) / 2)
    cy0 = snap((y0 + y1 - height) / 2)
    for i in range(columns):
        for j in range(rows):
            rect("cont", cx0 + i * pitch, cy0 + j * pitch, cx0 + i * pitch + CONT, cy0 + j * pitch + CONT)
    return cy0, cy0 + height


class Row:
    """One active strip of fingers sharing diffusion. Gates are contacted above it and reach
    metal2 buses there, sources and drains reach metal2 buses below it."""

    def __init__(self, kind, x, y, w, l, regions, gates, gate_buses, sd_buses, reach=None, dummy=None):
        reach = dict(reach or {})
        pitch = l + SD
        self.x = x
        self.x1 = x + len(gates) * pitch + SD
        assert len(regions) == len(gates) + 1
        rect("activ", x, y, self.x1, y + w)
        dummy_x = (x - 0.1 - l, self.x1 + 0.1) if dummy else ()
        if dummy:
            left, right = reach.get(dummy, (x, self.x1))
            reach[dummy] = (min(left, dummy_x[0]), max(right, dummy_x[1] + l))

        # buses that some region or gate of this row uses, carried over to their trunks
        gate_y = {net: y + w + 0.95 + k * BUS_PITCH for k, net in enumerate(gate_buses)}
        sd_y = {net: y - 0.55 - k * BUS_PITCH for k, net in enumerate(sd_buses)}
        self.buses = {}
        used = set(regions) | set(gates) | {dummy}
        for net, bus_y in list(gate_y.items()) + list(sd_y.items()):
            if net not in used:
                continue
            left, right = reach.get(net, (x, self.x1))
            hline("metal2", bus_y, min(left, x), max(right, self.x1), width=BUS)
            self.buses.setdefault(net, []).append(bus_y)

        # sources and drains
        self.strips = {}
        for i, net in enumerate(regions):
            xc = x + i * pitch + SD / 2
            low, high = contacts(xc - SD / 2, y, xc + SD / 2, y + w)
            rect("metal1", xc - STRIP / 2, sd_y[net] - 0.15, xc + STRIP / 2, high + 0.05)
            via("metal1", "metal2", xc, sd_y[net])
            self.strips.setdefault(net, []).append(xc)

        # gates with a contact head above the active
        self.gates = {}
        for j, net in enumerate(gates):
            gx = x + SD + j * pitch
            gc = gx + l / 2
            rect("gatpoly", gx, y - ENDCAP, gx + l, y + w + GATE_HEAD)
            rect("cont", gc - CONT / 2, y + w + 0.22, gc + CONT / 2, y + w + 0.38)
            rect("metal1", gc - STRIP / 2, y + w + 0.17, gc + STRIP / 2, gate_y[net] + 0.15)
            via("metal1", "metal2", gc, gate_y[net])
            self.gates.setdefault(net, []).append(gc)

        # The kit's LVS keeps a dummy transistor with shorted terminals as a device,
        # so the dummy fingers stand over field just beyond the active, tied to `dummy`.
        for dx in dummy_x:
            dc = dx + l / 2
            if dummy in gate_y:
                rect("gatpoly", dx, y - ENDCAP, dx + l, y + w + GATE_HEAD)
                rect("cont", dc - CONT / 2, y + w + 0.22, dc + CONT / 2, y + w + 0.38)
                rect("metal1", dc - STRIP / 2, y + w + 0.17, dc + STRIP / 2, gate_y[dummy] + 0.15)
                via("metal1", "metal2", dc, gate_y[dummy])
            else:
                rect("gatpoly", dx, y - GATE_HEAD, dx + l, y + w + ENDCAP)
                rect("cont", dc - CONT / 2, y - 0.38, dc + CONT / 2, y - 0.22)
                rect("metal1", dc - STRIP / 2, sd_y[dummy] - 0.15, dc + STRIP / 2, y - 0.17)
                via("metal1", "metal2", dc, sd_y[dummy])

        if kind == "p":
            rect("psd", x - 0.18, y - 0.4, self.x1 + 0.18, y + w + 0.4)

    def bus(self, net):
        return self.buses[net][-1]

    def ys(self, net):
        return self.buses[net]


def tap(kind, x0, y0, x1, y1):
    """Substrate (p) or well (n) tie with metal1 over its contacts."""
    rect("activ", x0, y0, x1, y1)
    if kind == "p":
        rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    horizontal = (x1 - x0) > (y1 - y0)
    pitch = CONT + 0.18
    if horizontal:
        count = int((x1 - x0 - 0.14 + 0.18) / pitch)
        start = (x0 + x1 - (count * pitch - 0.18)) / 2
        yc = (y0 + y1) / 2
        for i in range(count):
            rect("cont", start + i * pitch, yc - CONT / 2, start + i * pitch + CONT, yc + CONT / 2)
    else:
        count = int((y1 - y0 - 0.14 + 0.18) / pitch)
        start = (y0 + y1 - (count * pitch - 0.18)) / 2
        xc = (x0 + x1) / 2
        for i in range(count):
            rect("cont", xc - CONT / 2, start + i * pitch, xc + CONT / 2, start + i * pitch + CONT)
    rect("metal1", x0, y0, x1, y1)


def ring(kind, x0, y0, x1, y1, width):
    tap(kind, x0, y0, x1, y0 + width)
    tap(kind, x0, y1 - width, x1, y1)
    tap(kind, x0, y0 + width, x0 + width, y1 - width)
    tap(kind, x1 - width, y0 + width, x1, y1 - width)


def vline(metal, x, y0, y1, width=0.3):
    rect(metal, x - width / 2, y0, x + width / 2, y1)


def hline(metal, y, x0, x1, width=0.3):
    rect(metal, x0, y - width / 2, x1, y + width / 2)


def trunk(x, *ends, join=None):
    """Vertical metal3 line at x through bus heights `ends`, with a via2 at each,
    and a via3 at `join` for a metal4 crossing."""
    span = list(ends) + ([join] if join is not None else [])
    vline("metal3", x, min(span) - 0.2, max(span) + 0.2)
    for y in ends:
        via("metal2", "metal3", x, y)
    if join is not None:
        via("metal3", "metal4", x, join)


def strip_tap(kind, x0, x1, y, net_x=None):
    """Horizontal tie 0.6 um high at y; with net_x, a metal2 bus from its end carried to net_x."""
    tap(kind, x0, y - 0.3, x1, y + 0.3)
    if net_x is not None:
        via("metal1", "metal2", x0 + 0.5, y)
        hline("metal2", y, min(net_x, x0) - 0.2, max(net_x, x0 + 0.5) + 0.2)
    return y


def below(sd_count):
    """Height from the lowest source/drain bus edge to the active."""
    return 0.7 + BUS_PITCH * (sd_count - 1)


def switch_plan(x):
    """Left edges of the switches from x on, with room for wells and S_M's source strap. Each
    entry joins `drain` to `source` under `gate`; the strong S_M's inverter drives net ms."""
    plan = []
    for kind, (w, l), gate, source, drain in (("n", S_MC_N, "MC", "VCM", "PM"), ("p", S_MC_P, "MCB", "VCM", "PM"),
                                              ("n", S_M, "M", "VSS", "PM"), ("n", S_M_STRONG, "ms", "VSS", "PM"),
                                              ("n", S_M_INVERTER, "MB", "VSS", "ms"),
                                              ("p", S_M_INVERTER, "MB", "VDD", "ms"),
                                              ("n", S_R_N, "R", "V1", "PM"), ("p", S_R_P, "RB", "V1", "PM")):
        if plan:
            x += 1.6 if kind != plan[-1][0] else 0.6
        plan.append((kind, w, l, gate, source, drain, x))
        x += 2 * SD + l + (1.0 if gate == "M" else 0.0)
    return plan, x


def draw():
    # the right column holds the input pair and the load; the switches follow it, then C3
    right_x = 82.0
    plan, plan_end = switch_plan(right_x + 18.4)
    cap_x = plan_end + 3.5
    cap_side = 57.7

    # outline: n-well ring on VDD outside, substrate ring on VSS inside it
    width = cap_x + cap_side + 0.6 + 1.2 + 4.0
    height = 69.0
    for x0, y0, x1, y1 in ((0, 0, width, 2.2), (0, height - 2.2, width, height),
                           (0, 2.2, 2.2, height - 2.2), (width - 2.2, 2.2, width, height - 2.2)):
        rect("nwell", x0, y0, x1, y1)
    ring("n", 0.7, 0.7, width - 0.7, height - 0.7, 0.8)
    ring("p", 3.2, 3.2, width - 3.2, height - 3.2, 0.8)
    rect("tgo", -0.6, -0.6, width + 0.6, height + 0.6)

    # supply rails over the rings
    hline("metal3", height - 1.1, 0.7, width - 0.7, width=1.6)
    hline("metal3", 3.6, 3.2, width - 3.2, width=1.6)
    for x in range(4, int(width) - 3, 6):
        via("metal1", "metal3", x, height - 1.1, columns=2)
        via("metal1", "metal3", x, 3.6, columns=2)
    label("metal3", "VDD", 2.0, height - 1.1)
    label("metal3", "VSS", 4.5, 3.6)

    # left channel
    x_vss, x_vdd, x_ib, x_vbn = 5.0, 5.8, 6.6, 7.4
    # middle channel: left column side, then right column side, joined on metal4
    left = {"fl": 68.4, "fr": 69.2, "vbnc": 70.0, "vbpc": 70.8, "ns": 71.6}
    right = {"fl": 72.6, "fr": 73.4, "ns": 74.2, "vbnc": 75.0, "vbpc": 75.8, "pg": 76.6, "OUT": 77.4}

    # folding pair XMN1/XMN2 with XMNN and XMNP, four rows of five 1u/8u fingers
    x_fold = 16.5
    n_rows = {}
    n_plan = [
        ("d", 5.0, ["fr", "VSS", "fl", "VSS", "fr", "VSS"], ["VSS", "fl", "fr"]),
        ("c", 9.5, ["fl", "VSS", "fr", "VSS", "fl", "VSS"], ["VSS", "fl", "fr"]),
        ("b", 15.1, ["vbpc", "VSS", "fl", "VSS", "fr", "VSS"], ["VSS", "fl", "fr", "vbpc"]),
        ("a", 20.25, ["vbn", "VSS", "fr", "VSS", "fl", "VSS"], ["VSS", "fl", "fr", "vbn"]),
    ]
    for name, bottom, regions, sd_buses in n_plan:
        n_rows[name] = Row("n", x_fold, bottom + below(len(sd_buses)), 1.0, 8.0, regions, ["vbn"] * 5,
                           ["vbn"], sd_buses,
                           reach={"VSS": (x_vss, x_fold), "vbn": (x_vbn, 60.0), "fl": (x_fold, left["fl"]),
                                  "fr": (x_fold, left["fr"]), "vbpc": (x_fold, left["vbpc"])}, dummy="VSS")
    tap_n = strip_tap("p", 8.4, 67.6, 14.3, net_x=x_vss)

    # XMNC1 and the triode stack XMNC2/XMNC3
    y_nc = 25.4 + below(4)
    nc_buses = ["VSS", "nc", "nd", "vbnc"]
    nc23 = Row("n", x_fold, y_nc, 0.3, 10.0, ["nc", "nd", "VSS"], ["vbnc", "vbnc"], ["vbnc"], nc_buses,
               reach={"VSS": (x_vss, x_fold), "nc": (x_fold, 43.0), "vbnc": (x_fold, left["vbnc"])})
    nc1 = Row("n", 40.0, y_nc, 1.0, 2.0, ["vbnc", "nc"], ["vbnc"], ["vbnc"], nc_buses,
              reach={"vbnc": (40.0, left["vbnc"]), "nc": (x_fold, 43.0)})

    # p-channel bias in the left well: XMPP2/XMPP1, then the IB mirror rows
    rect("nwell", 7.7, 30.8, 49.6, 51.0)
    tap_p_low = strip_tap("n", 8.4, 48.9, 31.8, net_x=x_vdd)
    y_pp = 32.5 + below(3)
    pp_buses = ["VDD", "pc", "vbpc"]
    pp2 = Row("p", x_fold, y_pp, 0.3, 10.0, ["VDD", "pc"], ["vbpc"], ["vbpc"], pp_buses,
              reach={"VDD": (x_vdd, x_fold), "pc": (x_fold, 31.5), "vbpc": (x_fold, left["vbpc"])})
    pp1 = Row("p", 29.5, y_pp, 2.0, 1.0, ["pc", "vbpc"], ["vbpc"], ["vbpc"], pp_buses,
              reach={"pc": (x_fold, 31.5), "vbpc": (29.5, left["vbpc"])})
    p1b = Row("p", x_fold, 38.0 + below(3), 2.0, 4.0, ["vbnc", "VDD", "ns", "VDD", "ns", "VDD", "ns", "VDD"],
              ["IB"] * 7, ["IB"], ["VDD", "ns", "vbnc"],
              reach={"VDD": (x_vdd, 48.5), "IB": (x_ib, 48.5), "ns": (x_fold, left["ns"]),
                     "vbnc": (x_fold, left["vbnc"])}, dummy="VDD")
    p1a = Row("p", x_fold, 43.5 + below(4), 2.0, 4.0, ["IB", "VDD", "ns", "VDD", "ns", "VDD", "vbn"],
              ["IB"] * 6, ["IB"], ["VDD", "ns", "IB", "vbn"],
              reach={"VDD": (x_vdd, 44.0), "IB": (x_ib, 44.0), "ns": (x_fold, left["ns"]),
                     "vbn": (x_vbn, 44.0)}, dummy="VDD")
    tap_p_high = strip_tap("n", 8.4, 48.9, 50.0, net_x=x_vdd)

    # left channel trunks
    vline("metal3", x_vss, 3.6, 7.0)
    trunk(x_vss, *[row.bus("VSS") for row in n_rows.values()], nc23.bus("VSS"), tap_n)
    trunk(x_vdd, tap_p_low, pp2.bus("VDD"), p1b.bus("VDD"), p1a.bus("VDD"), tap_p_high)
    vline("metal3", x_vdd, tap_p_high, height - 1.1)
    trunk(x_ib, *p1b.ys("IB"), *p1a.ys("IB"))
    label("metal3", "IB", x_ib, p1a.bus("IB"))
    trunk(x_vbn, p1a.bus("vbn"), *[y for row in n_rows.values() for y in row.ys("vbn")])

    # right column: cascodes XMN3/XMN4 beside the folding pair
    n34_buses = ["fl", "fr", "pg", "OUT"]
    y_n34 = 5.0 + below(4)
    n3 = Row("n", right_x + 2.1, y_n34, 4.0, 2.0, ["pg", "fl"], ["vbnc"], ["vbnc"], n34_buses,
             reach={"fl": (right["fl"], right_x + 5.1), "pg": (right["pg"], right_x + 5.1),
                    "vbnc": (right["vbnc"], right_x + 12.6)}, dummy="vbnc")
    n4 = Row("n", right_x + 9.6, y_n34, 4.0, 2.0, ["fr", "OUT"], ["vbnc"], ["vbnc"], n34_buses,
             reach={"fr": (right["fr"], right_x + 12.6), "OUT": (right["OUT"], right_x + 12.6),
                    "vbnc": (right["vbnc"], right_x + 12.6)}, dummy="vbnc")

    # input pair in its own well on ns: ABBA above BAAB, A on VCM, B on PM
    x_in = right_x + 1.9
    x_pm, x_vcm = right_x + 13.6, right_x + 14.4
    rect("nwell", right_x + 0.6, 13.8, right_x + 10.2, 37.2)
    tap_ns_low = strip_tap("n", right_x + 1.3, right_x + 9.5, 14.9, net_x=right["ns"])
    in_reach = {"ns": (right["ns"], x_in + 6.5), "fl": (right["fl"], x_in + 6.5), "fr": (right["fr"], x_in + 6.5),
                "VCM": (x_in, x_vcm), "PM": (x_in, x_pm)}
    in2 = Row("p", x_in, 15.6 + below(3), 6.0, 1.0, ["fr", "ns", "fl", "ns", "fr"], ["PM", "VCM", "VCM", "PM"],
              ["VCM", "PM"], ["ns", "fl", "fr"], reach=in_reach, dummy="ns")
    in1 = Row("p", x_in, 25.75 + below(3), 6.0, 1.0, ["fl", "ns", "fr", "ns", "fl"], ["VCM", "PM", "PM", "VCM"],
              ["VCM", "PM"], ["ns", "fl", "fr"], reach=in_reach, dummy="ns")
    tap_ns_high = strip_tap("n", right_x + 1.3, right_x + 9.5, 36.2, net_x=right["ns"])

    # load pair XMP5/XMP6 with the cascodes XMP7/XMP8 under them
    rect("nwell", right_x + 1.2, 39.0, right_x + 17.4, 62.5)
    x_vdd2 = right_x + 18.0
    tap_v_low = strip_tap("n", right_x + 1.9, right_x + 16.7, 40.0, net_x=x_vdd2)
    x56 = right_x + 4.8
    p78_buses = ["pl", "pr", "pg", "OUT"]
    y78 = 40.6 + below(4)
    p7 = Row("p", x56 - 1.5, y78, 8.0, 1.0, ["pg", "pl"], ["vbpc"], ["vbpc"], p78_buses,
             reach={"pg": (right["pg"], x56 + 0.5), "vbpc": (right["vbpc"], x56 + 11.0)}, dummy="vbpc")
    p8 = Row("p", x56 + 9.0, y78, 8.0, 1.0, ["pr", "OUT"], ["vbpc"], ["vbpc"], p78_buses,
             reach={"OUT": (right["OUT"], x56 + 11.0), "vbpc": (right["vbpc"], x56 + 11.0)}, dummy="vbpc")
    p56 = Row("p", x56, 52.75 + below(3), 5.0, 4.0, ["pl", "VDD", "pr"], ["pg", "pg"], ["pg"], ["VDD", "pl", "pr"],
              reach={"pg": (right["pg"], x56 + 9.5), "VDD": (x56, x_vdd2)}, dummy="VDD")
    tap_v_high = strip_tap("n", right_x + 1.9, right_x + 16.7, 61.5, net_x=x_vdd2)
    trunk(x56 + 0.25, p56.bus("pl"), p7.bus("pl"))
    trunk(x56 + 9.25, p56.bus("pr"), p8.bus("pr"))
    trunk(x_vdd2, tap_v_low, p56.bus("VDD"), tap_v_high)
    vline("metal3", x_vdd2, tap_v_high, height - 1.1)

    # middle channel trunks and their metal4 joins
    trunk(left["fl"], *[row.bus("fl") for row in n_rows.values()])
    trunk(left["fr"], *[row.bus("fr") for row in n_rows.values()])
    joins = {"fl": 9.0, "fr": 10.0, "vbnc": 26.4, "vbpc": 37.0, "ns": 38.0}
    trunk(left["fl"], *[row.bus("fl") for row in n_rows.values()], join=joins["fl"])
    trunk(left["fr"], *[row.bus("fr") for row in n_rows.values()], join=joins["fr"])
    trunk(left["vbnc"], *nc23.ys("vbnc"), *nc1.ys("vbnc"), p1b.bus("vbnc"), join=joins["vbnc"])
    trunk(left["vbpc"], n_rows["b"].bus("vbpc"), *pp2.ys("vbpc"), *pp1.ys("vbpc"), join=joins["vbpc"])
    trunk(left["ns"], p1b.bus("ns"), p1a.bus("ns"), join=joins["ns"])
    trunk(right["fl"], n3.bus("fl"), in2.bus("fl"), in1.bus("fl"), join=joins["fl"])
    trunk(right["fr"], n4.bus("fr"), in2.bus("fr"), in1.bus("fr"), join=joins["fr"])
    trunk(right["ns"], tap_ns_low, in2.bus("ns"), in1.bus("ns"), tap_ns_high, join=joins["ns"])
    trunk(right["vbnc"], n3.bus("vbnc"), join=joins["vbnc"])
    trunk(right["vbpc"], p7.bus("vbpc"), join=joins["vbpc"])
    trunk(right["pg"], n3.bus("pg"), p7.bus("pg"), p56.bus("pg"))
    trunk(right["OUT"], n4.bus("OUT"), p8.bus("OUT"), join=13.0)
    for net, y in joins.items():
        hline("metal4", y, left[net], right[net])

    # inputs: VCM strap and the PM strap down from the pair's gate buses
    y_pm = 31.0
    trunk(x_vcm, in2.bus("VCM"), in1.bus("VCM"), 33.45)
    label("metal3", "VCM", x_vcm, in1.bus("VCM"))
    trunk(x_pm, in2.bus("PM"), in1.bus("PM"), join=y_pm)

    # switches above the PM wire: S_MC and S_M at the OTA end, S_R next to C3
    y_sw = 34.0
    y_ntap = y_sw + max(entry[1] for entry in plan) + 1.9
    x_start = plan[0][6]
    x_vss2 = next(x + 2 * SD + l for _, _, l, gate, _, _, x in plan if gate == "M") + 0.35
    x_inverter = next(x for kind, _, _, gate, _, _, x in plan if gate == "MB" and kind == "n")
    x_ms = x_inverter - 0.3
    rows = {}
    for kind, w, l, gate, source, drain, x in plan:
        x1 = x + 2 * SD + l
        reach = {"PM": (x_start, plan_end), "VCM": (x_vcm, x1), "VSS": (min(x, x_vss2 - 0.2), x1 + 0.5),
                 "V1": (x, plan_end + 0.6), "ms": (min(x, x_ms - 0.2), max(x1, x_ms + 0.2)),
                 "MB": (x_inverter, x1)}
        sd_buses = [source, "PM"] if drain == "PM" else [source, "PM", drain]
        name = gate if drain == "PM" else gate + kind
        rows[name] = Row(kind, x, y_sw, w, l, [drain, source], [gate], [gate], sd_buses, reach=reach)
        if kind == "p":
            rect("nwell", x - 0.7, y_sw - 0.7, x1 + 0.7, y_ntap + 1.0)
            strip_tap("n", x, x1, y_ntap)
            via("metal1", "metal3", x + 0.15, y_ntap)
            vline("metal3", x + 0.15, y_ntap, height - 1.1)
            if source == "VDD":
                via("metal2", "metal3", x + 0.15, rows[name].bus("VDD"))
                vline("metal3", x + 0.15, rows[name].bus("VDD"), y_ntap)
    tap_sw = strip_tap("p", x_start, plan_end + 0.6, y_ntap + 2.0)
    pm_bus = rows["M"].bus("PM")

    # control lines run up, away from PM, to their labels
    for name, row in rows.items():
        gate = next(iter(row.gates))
        if gate == "ms" or name == "MBp":
            continue
        x = row.gates[gate][0]
        trunk(x, row.bus(gate))
        vline("metal3", x, row.bus(gate), 60.5)
        label("metal3", gate, x, 60.0)

    # the strong S_M's gate from its inverter, in the gap beside them
    trunk(x_ms, rows["MBn"].bus("ms"), rows["ms"].bus("ms"))

    # S_M's source strap, which also ties the switch substrate strip and the PM shields
    trunk(x_vss2, rows["M"].bus("VSS"))
    via("metal1", "metal3", x_vss2, tap_sw)
    vline("metal3", x_vss2, y_pm - 1.2, height - 3.6)
    via("metal1", "metal3", x_vss2, height - 3.6)
    x_island = cap_x - 1.6
    for y in (y_pm - 1.0, y_pm + 1.0):
        hline("metal4", y, x_pm - 0.5, x_island + 0.5)
        via("metal3", "metal4", x_vss2, y)

    # PM wire: switch straps down onto a shielded metal4 line that ends under C3's top plate arm
    for row in rows.values():
        if "PM" in row.strips:
            trunk(row.strips["PM"][0], pm_bus, join=y_pm)
    hline("metal4", y_pm, x_pm, x_island)
    via("metal4", "topmetal1", x_island, y_pm)
    label("metal4", "PM", x_pm + 1.0, y_pm)

    # C3: MIM with its bottom plate on V1 (metal5) and top plate on PM (TopMetal1)
    y_cap = 5.6
    rect("mim", cap_x, y_cap, cap_x + cap_side, y_cap + cap_side)
    rect("metal5", cap_x - 0.6, y_cap - 0.6, cap_x + cap_side + 0.6, y_cap + cap_side + 0.6)
    rect("topmetal1", cap_x + 0.5, y_cap + 0.5, cap_x + cap_side - 0.5, y_cap + cap_side - 0.5)
    count = int((cap_side - 2 * 0.92 + 0.84) / 1.26)
    start = cap_x + (cap_side - (count * 1.26 - 0.84)) / 2
    for i in range(count):
        for j in range(count):
            x = start + i * 1.26
            y = y_cap + (cap_side - (count * 1.26 - 0.84)) / 2 + j * 1.26
            rect("vmim", x, y, x + 0.42, y + 0.42)
    rect("topmetal1", x_island - 0.85, y_pm - 0.85, cap_x + 2.0, y_pm + 0.85)

    # V1: OTA output to the bottom plate, and S_R's side through a metal5 tab
    hline("metal4", 13.0, right["OUT"], cap_x + 1.0)
    via("metal3", "metal4", right["OUT"], 13.0)
    via("metal4", "metal5", cap_x + 0.6, 13.0)
    x_v1 = plan_end + 0.35
    via("metal2", "metal5", x_v1, rows["R"].bus("V1"))
    hline("metal5", rows["R"].bus("V1"), x_v1 - 0.3, cap_x, width=0.8)
    label("metal4", "V1", cap_x - 3.0, 13.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/sampler.gds")
    args = parser.parse_args()
    draw()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
