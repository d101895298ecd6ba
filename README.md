# proxel-kit

Proxel-kit is a Python library of layout primitives on IHP SG13G2 and the capacitive fingerprint pixel front end built from them. Every layout is drawn with klayout.db from the kit's SG13_dev PCells, and every schematic is written from the same sizes in `design/sizes.toml`.

## Use

    make          # builds every layout (build/gds) and netlist (cells/), then runs the sign-off
    make test     # runs the tests
    make check-structure   # builds the pixel shell and runs the structure check on it

Both commands set up a virtual environment under `build/venv` on first use. They need Python 3.11, ngspice, Magic, netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

The Makefile sets `PDK=ihp-sg13g2` whatever the shell holds, because machines shared with other projects often point `PDK` at another kit. Run pytest outside make with the same setting.

## Sign-off

The project needs the `signoff` tool (`/usr/local/bin/signoff` on the project's machines; `signoff help` describes it). `make` runs `signoff run signoff/pixel.toml`, which checks DRC, LVS and extraction of every cell and simulates the benches in `benches/` on the extracted netlists over the specification's corners and mismatch samples. The specification is `signoff/pixel.limits.toml`, a locked copy that the project never edits.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of rows, cells and faults that are not met or not built yet.

## Layout

| folder | content |
|---|---|
| proxel/ | kit access, row placement and routing, primitives, blocks, build, the structure check, the phase check, the plate stack figures and the comparator's characterisation (gain at the strobe, supply split, offset budget, switched charge) |
| cells/ | schematics written by `make` (committed) |
| benches/ | ngspice decks, for the sign-off and for the tests |
| design/ | sizes |
| signoff/ | configuration, locked specification, open items |
| doc/ | design notes, the design review table, and the script that draws the layout pictures |
| tests/ | pytest, with own inputs in tests/cases |
