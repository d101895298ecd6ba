"""Auto-zeroed sampling comparator: two preamplifier stages, StrongARM latch and NOR latch."""

from proxel import layout as lay
from proxel.primitives import matched_pair

PORTS = ["INP", "INN", "VB", "SHARE", "SHARE_N", "STROBE", "OUT", "VDD", "GND"]

# side A carries the sampling capacitor CA, whose switched plate TA follows INP during EVAL and moves to INN
# at the sampling instant; side B carries CB, whose plate TB stays on INN through an identical pair of switches
SIDES = {
    "A": {"top": "TA", "gate1": "GA1", "drain1": "DA1", "gate2": "GA2", "drain2": "DA2"},
    "B": {"top": "TB", "gate1": "GB1", "drain1": "DB1", "gate2": "GB2", "drain2": "DB2"},
}

# the preamplifier inputs float from the sampling instant to the strobe; a fF from a rail-to-rail node is millivolts
SENSITIVE = ["GA1", "GB1", "GA2", "GB2", "DA1", "DB1", "DA2", "DB2"]
NOISY = ["SHARE", "SHARE_N", "SD_A", "SD_B", "SDN_A", "SDN_B", "STROBE", "LS", "P1", "P2", "Q1", "Q2", "S1", "R1",
         "OUT", "OUTB", "PS", "PR", "INP", "TA"]
# EN and EP, the tails' enable and its NOR's inner node, are not noisy: they move only once the latch has decided
# and as EVAL begins, when no preamplifier node floats, and a quiet pitch from every sensitive trunk leaves EN none

# mirrored trunks; a net paired with itself runs on the centre line, as SHARE_N must, whose edge at the sampling
# instant reaches both stages' auto-zero switches and has to couple alike into both sides
PAIRS = [("GND", "VDD"), ("GA1", "GB1"), ("DA1", "DB1"), ("GA2", "GB2"), ("DA2", "DB2"), ("TA", "TB"),
         ("SD_A", "SD_B"), ("SDN_A", "SDN_B"), ("P2", "P1"), ("Q2", "Q1"),
         ("R1", "S1"), ("OUT", "OUTB"),         ("PR", "PS"), ("STROBE", "STROBE"), ("SHARE_N", "SHARE_N")]

# guard tracks on both outer sides where a pair takes two levels, so that both nets see the same neighbours
SHIELDED = [("GA1", "GB1"), ("DA1", "DB1"), ("GA2", "GB2"), ("DA2", "DB2"), ("P2", "P1"), ("Q2", "Q1")]

# single nets that swing at the sampling instant; their tracks reach as far on side B as on side A
BALANCED = ["SHARE", "SHARE_N"]

# supply groups, by the nets on a device's channel terminals (never its gate)
STAGE1_NETS = {"DA1", "DB1", "T1", "T1S"}
STAGE2_NETS = {"DA2", "DB2", "T2", "T2S"}
LATCH_NETS = {"P1", "P2", "Q1", "Q2", "LS"}
DRIVER_NETS = {"SD_A", "SD_B", "SDN_A", "SDN_B"}
SUPPLY_GROUPS = ("stage1", "stage2", "latch", "output", "drivers")


def supply_group(channel_nets):
    """The part of the comparator that a device drawing from VDD belongs to."""
    nets = {net.upper() for net in channel_nets} - {"VDD", "GND"}
    for name, group in (("stage1", STAGE1_NETS), ("stage2", STAGE2_NETS), ("latch", LATCH_NETS),
                        ("drivers", DRIVER_NETS)):
        if nets & group:
            return name
    return "output"


def transmission_gate(name, a, b, on, off, sizes):
    """NMOS gated by `on` and PMOS gated by `off` between a and b."""
    return [lay.nmos(f"{name}N", a, on, b, sizes["n_w"], sizes["n_l"]),
            lay.pmos(f"{name}P", a, off, b, sizes["p_w"], sizes["p_l"])]


def pair_units(index, sizes):
    """The pair's units, side A's first, so that the mirrored row holds side A left of the centre line."""
    a, b = SIDES["A"], SIDES["B"]
    tail, gate, drain = f"T{index}", f"gate{index}", f"drain{index}"
    units = matched_pair.units(f"M{index}", "nmos", {"d": a[drain], "g": a[gate], "s": tail},
                               {"d": b[drain], "g": b[gate], "s": tail}, sizes["pair_w"], sizes["pair_l"], 2,
                               sizes["pair_units"])
    return sorted(units, key=lambda unit: unit.nets["g"] != a[gate])


def stage_loads(index, sizes):
    """Diode and cross-coupled PMOS loads of one stage, side A first."""
    a, b = SIDES["A"], SIDES["B"]
    drain = f"drain{index}"
    return [lay.pmos(f"PD{index}A", a[drain], a[drain], "VDD", sizes["load_w"], sizes["load_l"]),
            lay.pmos(f"PX{index}A", a[drain], b[drain], "VDD", sizes["cross_w"], sizes["cross_l"]),
            lay.pmos(f"PX{index}B", b[drain], a[drain], "VDD", sizes["cross_w"], sizes["cross_l"]),
            lay.pmos(f"PD{index}B", b[drain], b[drain], "VDD", sizes["load_w"], sizes["load_l"])]


def capacitors(sizes):
    sample, coupling = sizes["sample"], sizes["coupling"]
    a, b = SIDES["A"], SIDES["B"]
    # the top plate (TopMetal1) comes first and takes the driven side; the Metal5 plate takes the floating input
    return [lay.cmim("CA", a["top"], a["gate1"], sample, sample),
            lay.cmim("CB", b["top"], b["gate1"], sample, sample),
            lay.cmim("CCA", a["drain1"], a["gate2"], coupling, coupling),
            lay.cmim("CCB", b["drain1"], b["gate2"], coupling, coupling)]


def devices(sizes):
    """Rows of MOS devices, bottom first, and the capacitors."""
    n, p = lay.nmos, lay.pmos
    sw, delay, latch, sr = sizes["switches"], sizes["delay"], sizes["latch"], sizes["sr"]
    sample = {"n_w": sw["sample_n_w"], "p_w": sw["sample_p_w"], "n_l": sw["n_l"], "p_l": sw["p_l"]}
    one, two = sizes["stage1"], sizes["stage2"]

    # each side has its own drivers, so that the nets that switch just after the sampling instant are mirror
    # images carrying the same edge on both sides. SD and SDN are one inverter after SHARE_N and SHARE; the
    # inverters' long channels hold the bottom plates until SHARE_N has opened the auto-zero switches
    drivers = {}
    for side in "AB":
        sd, sdn = f"SD_{side}", f"SDN_{side}"
        drivers[side] = [n(f"DS{side}N", sd, "SHARE_N", "GND", delay["n_w"], delay["l"]),
                         p(f"DS{side}P", sd, "SHARE_N", "VDD", delay["p_w"], delay["l"]),
                         n(f"DT{side}N", sdn, "SHARE", "GND", delay["n_w"], delay["l"]),
                         p(f"DT{side}P", sdn, "SHARE", "VDD", delay["p_w"], delay["l"])]

    # bottom-plate switches: CA's pair toggles between INP and INN, CB's pair between INN and INN, so that
    # both plates see the same switch charge
    sa1 = transmission_gate("SA1", "TA", "INP", "SD_A", "SDN_A", sample)
    sa2 = transmission_gate("SA2", "TA", "INN", "SDN_A", "SD_A", sample)
    sb1 = transmission_gate("SB1", "TB", "INN", "SD_B", "SDN_B", sample)
    sb2 = transmission_gate("SB2", "TB", "INN", "SDN_B", "SD_B", sample)
    # the auto-zero switches are PMOS alone: the auto-zero level lies 1.1 to 1.3 V below VDD at every corner,
    # where an NMOS with its gate at VDD conducts poorly
    zero1a, zero1b, zero2a, zero2b = (
        p(f"AZ{index}{side}", SIDES[side][f"gate{index}"], "SHARE_N", SIDES[side][f"drain{index}"],
          sw["zero_p_w"], sw["p_l"]) for index in (1, 2) for side in "AB")

    # each pair in one row, stage 1 below stage 2, so that in the channel between them every stage-1 track
    # lies below every stage-2 track and no two stubs cross
    pair1, pair2 = pair_units(1, one), pair_units(2, two)
    tails1 = [n(f"MT1{k}", "T1", "VB", "T1S", one["tail_w"] / 2, one["tail_l"]) for k in "ab"]
    tails2 = [n(f"MT2{k}", "T2", "VB", "T2S", two["tail_w"] / 2, two["tail_l"]) for k in "ab"]

    # both tails stop once the latch has decided and start again when STROBE falls, which resets Q1 and Q2:
    # EN is the NOR of the latch's inverted outputs S1 and R1, high while neither has switched
    gates = {index: n(f"MG{index}", f"T{index}S", "EN", "GND", sw["tail_w"], sw["n_l"]) for index in (1, 2)}
    enable = {"R1": n("NER", "EN", "R1", "GND", sr["enable_n_w"], sr["n_l"]),
              "S1": n("NES", "EN", "S1", "GND", sr["enable_n_w"], sr["n_l"])}
    enable_p = {"R1": p("PER", "EN", "R1", "EP", sr["enable_p_w"], sr["p_l"]),
                "S1": p("PES", "EP", "S1", "VDD", sr["enable_p_w"], sr["p_l"])}
    dummy = {index: [lay.dummy(f"M{index}D{k}", "nmos", "GND", stage["pair_w"] / stage["pair_units"], stage["pair_l"])
                     for k in (1, 2)] for index, stage in ((1, one), (2, two))}
    loads = {index: stage_loads(index, sizes[f"stage{index}"]) for index in (1, 2)}

    # while the tails are stopped, stage 2's outputs are joined, so that the next auto-zero starts from the same
    # state whatever the last decision was; the cell source sits on the left, where side A lies
    equaliser = p("EQ2", "DB2", "EN", "DA2", sw["equalise_w"], sw["p_l"])

    # StrongARM latch; DB2 rises above DA2 when INP was above INN at the sampling instant
    ln1 = n("LN1", "Q1", "Q2", "P1", latch["n_w"], latch["n_l"])
    li1 = n("LI1", "P1", "DB2", "LS", latch["in_w"], latch["in_l"])
    lt = [n(f"LT{k}", "LS", "STROBE", "GND", latch["tail_w"] / 2, latch["tail_l"]) for k in "ab"]
    li2 = n("LI2", "P2", "DA2", "LS", latch["in_w"], latch["in_l"])
    ln2 = n("LN2", "Q2", "Q1", "P2", latch["n_w"], latch["n_l"])
    lr3 = p("LR3", "P1", "STROBE", "VDD", latch["r_w"], latch["r_l"])
    lr1 = p("LR1", "Q1", "STROBE", "VDD", latch["r_w"], latch["r_l"])
    lp1 = p("LP1", "Q1", "Q2", "VDD", latch["p_w"], latch["p_l"])
    lp2 = p("LP2", "Q2", "Q1", "VDD", latch["p_w"], latch["p_l"])
    lr2 = p("LR2", "Q2", "STROBE", "VDD", latch["r_w"], latch["r_l"])
    lr4 = p("LR4", "P2", "STROBE", "VDD", latch["r_w"], latch["r_l"])

    # inverters on both latch nodes, so that the NOR latch loads Q1 and Q2 alike whatever OUT holds
    nc = n("NC", "OUTB", "S1", "GND", sr["n_w"], sr["n_l"])
    nd = n("ND", "OUTB", "OUT", "GND", sr["n_w"], sr["n_l"])
    in1 = n("IN1", "S1", "Q1", "GND", sr["inv_n_w"], sr["n_l"])
    in2 = n("IN2", "R1", "Q2", "GND", sr["inv_n_w"], sr["n_l"])
    nb = n("NB", "OUT", "OUTB", "GND", sr["n_w"], sr["n_l"])
    na = n("NA", "OUT", "R1", "GND", sr["n_w"], sr["n_l"])
    pc = p("PC", "PS", "S1", "VDD", sr["p_w"], sr["p_l"])
    pd = p("PD", "OUTB", "OUT", "PS", sr["p_w"], sr["p_l"])
    ip1 = p("IP1", "S1", "Q1", "VDD", sr["inv_p_w"], sr["p_l"])
    ip2 = p("IP2", "R1", "Q2", "VDD", sr["inv_p_w"], sr["p_l"])
    pb = p("PB", "OUT", "OUTB", "PR", sr["p_w"], sr["p_l"])
    pa = p("PA", "PR", "R1", "VDD", sr["p_w"], sr["p_l"])

    def side_row(side, kind):
        """A side's drivers of one kind (0 NMOS, 1 PMOS), outward from the switches."""
        ds, dt = (drivers[side][2 * k + kind] for k in range(2))
        return [ds, dt]

    # the tail switches stand at the left ends of the pair rows, nearest EN's trunk; dummies of their size stand
    # opposite them, so that each pair stays centred on the centre line
    edge = [lay.dummy(f"ME{k}", "nmos", "GND", sw["tail_w"], sw["n_l"]) for k in range(2)]
    # dummies beside stage 1's auto-zero switches keep SHARE_N's stubs to their gates clear of the tracks of DA1 and
    # DB1, which take two levels where the cross-coupled loads' gates make them overlap: a stub that ends beside
    # one level and not the other couples unequally into them
    spacer = [lay.dummy(f"MS{k}", "pmos", "VDD", 2.0, 2.0) for k in range(2)]
    ptap = [lay.tap(f"TN{k}", "ptap", "GND") for k in range(12)]
    ntap = [lay.tap(f"TP{k}", "ntap", "VDD") for k in range(10)]
    rows = [
        # switches and their drivers, the channels facing each other with INP, INN, TA and TB between them
        [ptap[0], *side_row("A", 0)[::-1], sa1[0], sa2[0], sb2[0], sb1[0], *side_row("B", 0), ptap[1]],
        [ntap[0], *side_row("A", 1)[::-1], sa1[1], sa2[1], sb2[1], sb1[1], *side_row("B", 1), ntap[1]],
        # each stage in two neighbouring rows, so that its nets reach no further: the loads and auto-zero switches
        # of stage 1 over its pair, with DA1 and GA1 in the channel between them and a dummy and a tap between the
        # switches and the loads; stage 2 mirrored above it, the two pairs' gates in the channel between them
        [ntap[6], zero1a, spacer[0], ntap[8], *loads[1], ntap[9], spacer[1], zero1b, ntap[7]],
        [ptap[4], gates[1], tails1[0], dummy[1][0], *pair1, dummy[1][1], tails1[1], edge[0], ptap[5]],
        [ptap[6], gates[2], tails2[0], dummy[2][0], *pair2, dummy[2][1], tails2[1], edge[1], ptap[7]],
        [ntap[2], zero2a, *loads[2][:2], equaliser, *loads[2][2:], zero2b, ntap[3]],
        [ptap[8], enable["R1"], na, nb, in2, ln2, li2, *lt, li1, ln1, in1, nd, nc, enable["S1"], ptap[9]],
        [ntap[4], enable_p["R1"], pa, pb, ip2, lp2, lr2, lr4, lr3, lr1, lp1, ip1, pd, pc, enable_p["S1"], ntap[5]],
    ]
    return rows, capacitors(sizes["caps"])


def netlist(sizes, name="comparator"):
    rows, caps = devices(sizes)
    return lay.subckt(name, PORTS, [d for row in rows for d in row] + caps)


def build(layout, sizes, name="comparator"):
    """Returns (cell, spice) for the comparator drawn from `sizes`."""
    rows, caps = devices(sizes)
    ca, cb, cca, ccb = caps
    builder = lay.Builder(layout, name)
    for index, row in enumerate(rows):
        builder.row(row, mirror=True, flip=index in (0, 2, 4, 7))

    # CA over stage 1's switches and pair, with its island down on the switches' channel; CC over the top of
    # stage 2's pair and its loads, outside CA, with its island down in the channel of DA1, and without a guard,
    # because its Metal5 plate is driven through the first stage. Both latch rows turn their gates to the channel
    # between them, so that STROBE stays above stage 2 and SHARE_N, which reaches stage 2's switches, can take the
    # centre line below it
    builder.capacitor_pair(ca, cb, channel=3, inset=5000, island=1, along="low")
    builder.capacitor_pair(cca, ccb, channel=5, inset=1000, island=3, along="low", guarded=False)
    cell = builder.build(labels=PORTS, nwell_rows=(1, 2, 5, 7), sensitive=SENSITIVE, noisy=NOISY, pairs=PAIRS,
                         edges={"top": ["STROBE", "OUT", "VDD", "GND"],
                                "bottom": ["INP", "INN", "SHARE", "SHARE_N", "VB"]}, shielded=SHIELDED, balanced=BALANCED)
    return cell, netlist(sizes, name)
