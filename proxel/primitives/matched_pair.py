"""Common-centroid pair of hv MOS devices with dummies at both ends."""

from proxel import layout as lay


def units(name, kind, nets_a, nets_b, w, l, ng=2, units_each=2):
    """Devices of the pair in ABBA order (ABBAABBA for four units each).

    Each device is split into `units_each` units of width w / units_each, so
    the schematic repeats the instance rather than using a multiplier.
    """
    unit_w = w / units_each
    bulk = "GND" if kind == "nmos" else "VDD"
    make = lay.nmos if kind == "nmos" else lay.pmos
    order = ("A", "B", "B", "A") * (units_each // 2)
    count = {"A": 0, "B": 0}
    devices = []
    for side in order:
        nets = nets_a if side == "A" else nets_b
        suffix = "abcdefgh"[count[side]]
        count[side] += 1
        devices.append(make(f"{name}{side}{suffix}", nets["d"], nets["g"], nets["s"], unit_w, l, ng,
                            b=nets.get("b", bulk)))
    return devices


def row(name, kind, nets_a, nets_b, w, l, ng=2, units_each=2, tie="GND"):
    """The pair as a row: tie, dummy, ABBA, dummy, tie."""
    tap = "ptap" if kind == "nmos" else "ntap"
    rail = tie
    unit_w = w / units_each
    return [
        lay.tap(f"{name}T1", tap, rail),
        lay.dummy(f"{name}D1", kind, rail, unit_w, l, ng),
        *units(name, kind, nets_a, nets_b, w, l, ng, units_each),
        lay.dummy(f"{name}D2", kind, rail, unit_w, l, ng),
        lay.tap(f"{name}T2", tap, rail),
    ]


def build(layout, sizes, name="matched_pair"):
    """Stand-alone NMOS pair with ports DA DB GA GB S GND; returns (cell, spice)."""
    nets_a = {"d": "DA", "g": "GA", "s": "S"}
    nets_b = {"d": "DB", "g": "GB", "s": "S"}
    devices = row("M", "nmos", nets_a, nets_b, sizes["w"], sizes["l"], sizes.get("ng", 2))
    builder = lay.Builder(layout, name)
    builder.row(devices, mirror=True)
    ports = ["DA", "DB", "GA", "GB", "S", "GND"]
    cell = builder.build(labels=ports)
    spice = lay.subckt(name, ports, devices)
    return cell, spice
