"""Unity-gain buffers that drive the shield: the 5-transistor follower and the reference design's 6-transistor buffer."""

from proxel import layout as lay

PORTS_5T = ["IN", "OUT", "VB", "TAIL_SOURCE", "VDD", "GND"]
PORTS_6T = ["IN", "OUT", "VBP", "TAIL_SOURCE", "VDD", "GND"]


def devices_5t(sizes):
    """NMOS pair, PMOS mirror and NMOS tail; the gating switch on TAIL_SOURCE lies outside the cell."""
    n, p = lay.nmos, lay.pmos
    pair_w, pair_l, pair_ng = sizes["pair_w"], sizes["pair_l"], sizes["pair_ng"]
    mirror_w, mirror_l = sizes["mirror_w"], sizes["mirror_l"]
    row_tail = [
        lay.tap("TT1", "ptap", "GND"),
        n("M5", "COMMON", "VB", "TAIL_SOURCE", sizes["tail_w"], sizes["tail_l"], sizes["tail_ng"]),
        lay.tap("TT2", "ptap", "GND"),
    ]
    row_pair = [
        lay.tap("TN1", "ptap", "GND"),
        n("M1", "MIR", "IN", "COMMON", pair_w, pair_l, pair_ng),
        n("M2", "OUT", "OUT", "COMMON", pair_w, pair_l, pair_ng),
        lay.tap("TN2", "ptap", "GND"),
    ]
    row_mirror = [
        lay.tap("TP1", "ntap", "VDD"),
        p("M3", "MIR", "MIR", "VDD", mirror_w, mirror_l),
        p("M4", "OUT", "MIR", "VDD", mirror_w, mirror_l),
        lay.tap("TP2", "ntap", "VDD"),
    ]
    return [row_tail, row_pair, row_mirror]


def devices_6t(sizes, follower):
    """PMOS pair, NMOS mirror, PMOS tail and the PMOS source follower M6 that pulls OUT down.

    The pair, mirror and tail take the 5-transistor buffer's sizes, role for role.
    """
    n, p = lay.nmos, lay.pmos
    pair_w, pair_l, pair_ng = sizes["pair_w"], sizes["pair_l"], sizes["pair_ng"]
    mirror_w, mirror_l = sizes["mirror_w"], sizes["mirror_l"]
    row_mirror = [
        lay.tap("TN1", "ptap", "GND"),
        n("M3", "MIR", "MIR", "GND", mirror_w, mirror_l),
        n("M4", "X", "MIR", "GND", mirror_w, mirror_l),
        lay.tap("TN2", "ptap", "GND"),
    ]
    row_pair = [
        lay.tap("TP1", "ntap", "VDD"),
        p("M6", "GND", "X", "OUT", follower["w"], follower["l"]),
        p("M1", "MIR", "IN", "COMMON", pair_w, pair_l, pair_ng),
        p("M2", "X", "OUT", "COMMON", pair_w, pair_l, pair_ng),
        p("M5", "COMMON", "VBP", "TAIL_SOURCE", sizes["tail_w"], sizes["tail_l"], sizes["tail_ng"]),
        lay.tap("TP2", "ntap", "VDD"),
    ]
    return [row_mirror, row_pair]


def build_5t(layout, sizes, name="buffer5t"):
    """Returns (cell, spice) for the 5-transistor follower drawn from `sizes`."""
    rows = devices_5t(sizes)
    builder = lay.Builder(layout, name)
    for index, row in enumerate(rows):
        builder.row(row, mirror=index > 0, flip=index == 0)
    cell = builder.build(labels=PORTS_5T, nwell_rows=(2,), pairs=[("MIR", "OUT"), ("GND", "VDD")])
    flat = [d for row in rows for d in row]
    return cell, lay.subckt(name, PORTS_5T, flat)


def build_6t(layout, sizes, follower, name="buffer6t"):
    """Returns (cell, spice) for the reference design's 6-transistor buffer."""
    rows = devices_6t(sizes, follower)
    builder = lay.Builder(layout, name)
    for index, row in enumerate(rows):
        builder.row(row, mirror=index == 0, flip=index == 0)
    cell = builder.build(labels=PORTS_6T, nwell_rows=(1,), pairs=[("GND", "VDD")])
    flat = [d for row in rows for d in row]
    return cell, lay.subckt(name, PORTS_6T, flat)
