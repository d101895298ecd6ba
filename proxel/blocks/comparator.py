"""Preamplifier, StrongARM latch and NOR latch."""

from proxel import layout as lay
from proxel.primitives import matched_pair

PORTS = ["INP", "INN", "VB", "STROBE", "OUT", "VDD", "GND"]

# INP and INN come from the shield tap and VREF below the comparator on Metal3, the rest from above on Metal4;
# OUTB's trunk also runs to the top, as the mirror image of OUT's, to load Q1 and Q2 alike
TOP_PORTS = ["STROBE", "VB", "OUT", "VDD", "GND"]

# the preamplifier's outputs sit on about 200 kOhm; a femtofarad from a rail-to-rail node shifts them by millivolts
SENSITIVE = ["OP", "ON"]
NOISY = ["STROBE", "LS", "P1", "P2", "Q1", "Q2", "S1", "R1", "OUT", "OUTB", "x1", "x2"]

# left and right nets, placed as mirror images; an unequal load on the two sides is an offset
# the rails pair for their trunks only, because both are ac ground, and STROBE pairs with itself to lie on the centre line
PAIRS = [("GND", "VDD"), ("ON", "OP"), ("x2", "x1"), ("S1", "R1"), ("OUTB", "OUT"), ("P1", "P2"), ("Q1", "Q2"),
         ("STROBE", "STROBE")]

# supply groups, by the nets on a device's channel terminals (never its gate)
PREAMP_NETS = {"OP", "ON", "TAIL"}
LATCH_NETS = {"P1", "P2", "Q1", "Q2", "LS"}


def supply_group(channel_nets):
    """The part of the comparator that a device drawing from VDD belongs to."""
    nets = {net.upper() for net in channel_nets} - {"VDD", "GND"}
    if nets & PREAMP_NETS:
        return "preamp"
    if nets & LATCH_NETS:
        return "latch"
    return "output"


def devices(sizes):
    pre = sizes["preamp"]
    latch = sizes["latch"]
    sr = sizes["sr"]
    n, p = lay.nmos, lay.pmos

    # preamplifier, pair in common centroid between the two halves of the tail
    pair = matched_pair.row("M", "nmos", {"d": "OP", "g": "INP", "s": "TAIL"}, {"d": "ON", "g": "INN", "s": "TAIL"},
                            pre["pair_w"], pre["pair_l"], pre["pair_ng"], pre["pair_units"])
    half_w = pre["tail_w"] / 2
    tails = [n(f"MT{k}", "TAIL", "VB", "GND", half_w, pre["tail_l"], pre["tail_ng"]) for k in (1, 2)]
    row_pre = pair[:1] + tails[:1] + pair[1:-1] + tails[1:] + pair[-1:]

    # loads, PMOS held in the linear region by a grounded gate, at the ends of the PMOS row
    load_n = p("RN", "ON", "GND", "VDD", pre["load_w"], pre["load_l"])
    load_p = p("RP", "OP", "GND", "VDD", pre["load_w"], pre["load_l"])

    # latch, output inverters and NOR latch, mirrored about the latch tail
    # the inverters give both latch outputs the same load whatever OUT holds
    nl, pl = latch["n_w"], latch["p_w"]
    row_n = [
        lay.tap("TN1", "ptap", "GND"),
        n("NC", "OUTB", "S1", "GND", sr["n_w"], sr["n_l"]),
        n("ND", "OUTB", "OUT", "GND", sr["n_w"], sr["n_l"]),
        n("IN1", "S1", "Q1", "GND", sr["inv_n_w"], sr["n_l"]),
        n("LN1", "Q1", "Q2", "P1", nl, latch["n_l"]),
        n("LI1", "P1", "ON", "LS", latch["in_w"], latch["in_l"], latch["in_ng"]),
        n("LT", "LS", "STROBE", "GND", latch["tail_w"], latch["tail_l"], latch["tail_ng"]),
        n("LI2", "P2", "OP", "LS", latch["in_w"], latch["in_l"], latch["in_ng"]),
        n("LN2", "Q2", "Q1", "P2", nl, latch["n_l"]),
        n("IN2", "R1", "Q2", "GND", sr["inv_n_w"], sr["n_l"]),
        n("NB", "OUT", "OUTB", "GND", sr["n_w"], sr["n_l"]),
        n("NA", "OUT", "R1", "GND", sr["n_w"], sr["n_l"]),
        lay.tap("TN2", "ptap", "GND"),
    ]
    row_p = [
        lay.tap("TP1", "ntap", "VDD"),
        load_n,
        p("PC", "x2", "S1", "VDD", sr["p_w"], sr["p_l"]),
        p("PD", "OUTB", "OUT", "x2", sr["p_w"], sr["p_l"]),
        p("IP1", "S1", "Q1", "VDD", sr["inv_p_w"], sr["p_l"]),
        p("LR3", "P1", "STROBE", "VDD", latch["r_w"], latch["r_l"]),
        p("LR1", "Q1", "STROBE", "VDD", latch["r_w"], latch["r_l"]),
        p("LP1", "Q1", "Q2", "VDD", pl, latch["p_l"]),
        p("LP2", "Q2", "Q1", "VDD", pl, latch["p_l"]),
        p("LR2", "Q2", "STROBE", "VDD", latch["r_w"], latch["r_l"]),
        p("LR4", "P2", "STROBE", "VDD", latch["r_w"], latch["r_l"]),
        p("IP2", "R1", "Q2", "VDD", sr["inv_p_w"], sr["p_l"]),
        p("PB", "OUT", "OUTB", "x1", sr["p_w"], sr["p_l"]),
        p("PA", "x1", "R1", "VDD", sr["p_w"], sr["p_l"]),
        load_p,
        lay.tap("TP2", "ntap", "VDD"),
    ]
    return [row_pre, row_n, row_p]


# the latch turns a difference in the loads of Q1 and Q2 into offset, several millivolts at the input for each fF
SHIELDED = [("Q1", "Q2")]


def build(layout, sizes, name="comparator"):
    """Returns (cell, spice) for the comparator drawn from `sizes`."""
    rows = devices(sizes)
    builder = lay.Builder(layout, name)

    # the preamplifier's gates face the bottom edge, where INP and INN arrive
    for index, row in enumerate(rows):
        builder.row(row, mirror=True, flip=index == 0)
    cell = builder.build(labels=PORTS, nwell_rows=(2,), sensitive=SENSITIVE, noisy=NOISY, pairs=PAIRS,
                         edges={"top": TOP_PORTS + ["OUTB"]}, shielded=SHIELDED)
    flat = [d for row in rows for d in row]
    spice = lay.subckt(name, PORTS, flat)
    return cell, spice
