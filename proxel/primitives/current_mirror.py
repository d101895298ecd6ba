"""NMOS current mirror of equal units, diode and output interdigitated between dummies."""

from proxel import layout as lay

PORTS = ["VB", "OUT", "GND"]


def order(diode_units, output_units):
    """Unit order along the row, symmetric about its centre: D O O D for two units of each."""
    if diode_units % 2 or output_units % 2:
        raise ValueError("the mirror needs an even number of diode and output units to be symmetric")
    half = []
    left_d, left_o = diode_units // 2, output_units // 2
    while left_d or left_o:
        if left_d:
            half.append("D")
            left_d -= 1
        if left_o:
            half.append("O")
            left_o -= 1
    return half + half[::-1]


def devices(sizes):
    w, l = sizes["unit_w"], sizes["unit_l"]
    units = []
    count = {"D": 0, "O": 0}
    for kind in order(sizes["diode_units"], sizes["output_units"]):
        count[kind] += 1
        drain = "VB" if kind == "D" else "OUT"
        units.append(lay.nmos(f"M{kind}{count[kind]}", drain, "VB", "GND", w, l))
    return [
        lay.tap("T1", "ptap", "GND"),
        lay.dummy("X1", "nmos", "GND", w, l),
        *units,
        lay.dummy("X2", "nmos", "GND", w, l),
        lay.tap("T2", "ptap", "GND"),
    ]


def build(layout, sizes, name="current_mirror"):
    """Returns (cell, spice); a reference current into VB sets the gate voltage that the pixel's tails share."""
    row = devices(sizes)
    builder = lay.Builder(layout, name)
    builder.row(row, mirror=True)
    cell = builder.build(labels=PORTS)
    return cell, lay.subckt(name, PORTS, row)
