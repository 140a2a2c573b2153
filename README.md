# gisqr

gisqr is a Python library of layout primitives for the IHP SG13G2 1.2 V CMOS process. Every primitive returns a cell that holds its layout, its SPICE subcircuit and its labelled pins together. Devices are drawn by the kit's SG13_dev PCells and composed with klayout.db. The first block is a trimmed sub-harmonic (LO/2) direct-conversion mixer for a 2.45 GHz receiver. This release holds the library core, the pair, mirror and unit array primitives with their guard rings, two own layout checks (guard rings and dummies, antenna rules), and the mixer's cells `lo_pair`, `rf_pair`, `inj_mirror` and `tail_units`.

## Set-up

Two commands build and test the project:

    make          # installs the Python dependencies into .venv and builds every view into build/
    make test     # pytest, make check-guards, make check-antenna, then signoff run signoff/mixer.toml

`make signoff` runs the sign-off alone, and `make pending` prints the list of open items. `make check-guards` and `make check-antenna` judge the views that build/ holds at the time and never rebuild them first, so run `make` before them.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction and the specification table) |
| KLayout 0.30 (`klayout`) and the klayout Python module | PCells of the kit, layout composition, pictures |
| Magic and Netgen | extraction and LVS inside signoff |
| Python 3.11 with venv | the library and its tests |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, layers, rules, models |

signoff is a tool that the project needs. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending), which is the case in this release because the specification rows have no benches yet.

## Layout checks

| Rules | Run by | Command |
|---|---|---|
| the kit's KLayout DRC deck (sg13g2 tables and the extra rules), density only on cells marked density = true | signoff (drc) | `signoff run signoff/mixer.toml` |
| layout against schematic, Magic's extraction matched by Netgen | signoff (lvs) | the same |
| extraction with parasitics (Magic) | signoff (pex) | the same |
| the kit's antenna rules (Ant.a to Ant.i), through the kit's run_drc.py with --antenna_only | the project | `make check-antenna` |
| guard rings and dummies against what each cell's generator declares | the project | `make check-guards` |

signoff leaves the antenna rules out (its drc notes say so), so the project runs them itself on every cell of signoff/mixer.toml. Its LVS is Magic's extraction matched by Netgen, not the kit's KLayout LVS deck, and its extraction (pex) is Magic's as well.

Three faults are planted by signoff in a copy of the project on every run (tests/faults). One widens the first LO device of lo_pair in the layout only, and one swaps the labels of rf_pair's IF drains. Both must be caught by lvs. The third deletes the guard ring of inj_mirror from its built GDS, and `make check-guards` must fail on it.

## The pair primitive

    import gisqr
    cell = gisqr.pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=8,
                      style="common_centroid", dummies=True)
    cell.gds("build/example_pair.gds")
    cell.spice("build/example_pair.spice")

`w` is the width of one finger and `fingers` the number of fingers of each device, so the call above gives two devices of 32 um. The two devices lie in one row of single-finger kit devices that share their source and drain strips, with a substrate tie (a well tie in an NWell for PMOS) around the row.

| Argument | Values |
|---|---|
| device | sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos |
| w, l | lengths such as "4u", within the kit's limits and on its 5 nm grid (10 nm for fingers under 0.3 um) |
| fingers | fingers of each device; even for common_centroid |
| style | common_centroid (finger order ABBA, centroids coincide) or interdigitated (pairs of fingers alternate) |
| dummies | a dummy finger at each end of the row, gate on the bulk, source and drain on the strip it shares |
| join | sources (differential pair, ports D1 D2 G1 G2 S B) or drains_sources (squaring pair, ports D G1 G2 S B) |
| ports | new names for the ports, such as {"G1": "LOP"} |
| name | the cell's name |

Gates of the first device are contacted above the row and joined by a Metal1 bar, gates of the second below it. Drains and sources are joined by Metal2 rails that run across the fingers, one rail for each net, so a finger must be wide enough for the rails (1.47 um with three rails, 0.88 um with two). Bad input is refused with a message that names the argument before anything is drawn.

The kit's PCells run in one `klayout -zz -r` process for a whole build, and each device is cached under build/pcells by its parameters and the kit's version, so a rebuild with nothing changed starts no KLayout process. A missing KLayout or a PCell that fails stops the build with a message that names the device and its parameters.

## The mirror primitive

    m = gisqr.mirror("sg13_lv_pmos", ratio=(1, 4), guard="nwell_ring")
    m.gds("build/example_mirror.gds"); m.spice("build/example_mirror.spice")

A mirror is made of equal units. The first entry of `ratio` is the diode-connected reference, and each further entry is an output of that many units, so `(1, 4, 4)` gives two outputs of four units each. A unit is `fingers` kit fingers of width `w` that share their drain strips and start and end on a source strip, so units in a row share their sources and the whole row is one diffusion.

| Argument | Default | Values |
|---|---|---|
| device | | sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos |
| ratio | (1, 4) | a tuple of at least two whole unit counts, each 1 or more |
| guard | "auto" | nwell_ring (PMOS), substrate_ring (NMOS), auto (the one that ties the device's body) or None |
| w, l | "2u", "1u" | finger width and length, within the kit's limits and on its grid; a 4 um by 1 um unit at the defaults |
| fingers | 2 | fingers of each unit, even |
| style | common_centroid | common_centroid or row (the branches one after another, for comparison) |
| rows | None | 1 or 2; None chooses as below |
| dummies | True | a dummy unit at each row end, gate on the ring, source and drain on the source net |
| ports, name | | new port names, such as {"OUT": "X"}; the cell's name |

Ports are `IN` (the reference drain and all gates), `OUT` (or `OUT1`, `OUT2`, ... for more outputs), `S` and `B`. `S` and `B` may be given one name, such as {"S": "VDD", "B": "VDD"}, and the source line is then tied to the ring in the cell. Any other two ports with one name are refused.

The order is found by pairing slots that mirror each other through the array's centre and handing the pairs out from the centre outwards, each time to the branch whose placed share is smallest. A branch with an odd count keeps one unit that it cannot pair. That unit takes the centre slot of an odd row, and where two branches have odd counts their two units share the central pair of slots, which leaves each of those centroids off the centre by half a unit width over its count (the least that such counts allow).

| Counts | Rows | Centroids |
|---|---|---|
| every count even, more than 12 units | two rows of equal length, point-symmetric about the centre | coincide |
| at most one odd count, or 12 units or fewer | one row | coincide |
| two or more odd counts | one row, the unpaired units at the centre | off by half a unit over the count |

With `rows=2` every count must be even. The example above gives the row `D O O R O O D` (R the reference, O the output, D a dummy).

Bad input is refused with a message that names the argument before anything is drawn: a ratio that is not a tuple, is empty, has one entry or holds a zero, a negative, a float or a bool; a device that is not a MOS device of the kit on this machine; sizes off the kit's limits or grid; a guard that cannot tie the device (a substrate_ring around PMOS, an nwell_ring around NMOS); an odd finger count; two rows with an odd count; unknown ports and clashing port names.

With `guard=None` no ring is drawn. The dummies' gates then tie to their own source strips, `B` remains a port of the subcircuit with no pin in the layout, and a PMOS mirror gets an NWell over the whole array. Such a cell is meant for a block whose ring ties the body, and it cannot pass LVS or the latch-up rules on its own.

## The unit array primitive

    dac = gisqr.unit_array("sg13_lv_nmos", bits=6, style="common_centroid")

A unit array holds 2^bits - 1 equal units (the units of the mirror), bit k made of 2^k units with its own drain net. Ports are `G` (all gates), `S` (all sources), `D0` ... `D{bits-1}` and `B`, renamable through `ports` as for the mirror. `bits` runs from 1 to 8, and `w`, `l`, `fingers`, `dummies` and `name` are as for the mirror. A `bits` of 0 or 9, a float, a string or a bool is refused before anything is drawn, as are the mirror's bad sizes, devices and ports.

With `common_centroid` the units lie on a grid whose row and column counts are both odd, chosen nearest a square for the drawn unit size with as few spare slots as possible. Bit 0 takes the centre slot, so it sits on the centre. The spare slots hold dummy units at the ends of the outer rows, in mirrored pairs. Every other bit receives mirrored pairs of slots from the centre outwards, each time the bit whose placed share is smallest, so the centroid of every bit lies on the array's centre. `row` places the bits one after another in one row, for comparison. With `dummies` a ring of dummy units (a dummy row above and below and a dummy unit at each row end) surrounds the array, and a substrate ring (a well ring for PMOS) surrounds everything.

| bits | Units | Grid | Dummy units | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| 4 | 15 | 3 x 5 | 20 | 25.58 x 25.79 | 660 |
| 6 | 63 | 5 x 13 | 42 | 48.68 x 42.11 | 2050 |
| 8 | 255 | 9 x 29 | 86 | 93.86 x 77.81 | 7303 |

These are the example_unit_array_4, example_unit_array and example_unit_array_8 cells of `make` at the default unit (2 fingers of 2 um by 1 um, sg13_lv_nmos). The 8-bit array builds in 0.42 s with its PCell cached and in 2.6 s without, on two cores (doc/build_times.rst).

Each row has a channel below it with one Metal2 track for the source and one for each bit whose units lie in that row. Each strip drops in Metal1 to its own track, so a bit's track never runs over another bit's drain contact, or over any device. The tracks end on Metal3 lines at the sides of the array, the drains on the left and the gate and source on the right, and the ports are labelled on those lines. All rows of units have the same channel depth, so they lie on an even pitch and the centroids hold in microns as well as in slots. Devices of the thick-oxide kinds get one ThickGateOx marker over the whole array.

The netlist has one card for each bit (or branch), with the width and finger count of all its units, and one card for each dummy unit. No card carries m=.

## Guard rings

    ring = gisqr.guard_ring(cell, "substrate_ring", "VSS", around=None, encloses=None, clearance=0.6, width=0.36)

`guard_ring` draws a tie ring into a `Cell`: Activ, contacts and Metal1 on four sides, with pSD over a substrate_ring, or an NWell over an nwell_ring and everything inside it. `around` defaults to everything drawn so far and `encloses` to every device placed so far. When the net is a port of the cell, the ring's bottom side is its pin.

Every ring and every dummy that a primitive draws is declared, and `Cell.gds(path)` writes the declaration beside the GDS as NAME.guards.json: each ring's kind, net and the devices it encloses, and each dummy with the net its gate is tied to.

`make check-guards` (gisqr/checks/guards.py) reads every cell of signoff/mixer.toml and, from its GDS alone, finds each declared ring as a closed loop of Activ with the right implant, contacted to Metal1 on all four sides, on the declared net and no other port's, around all of its declared devices (and, for an nwell_ring, with those devices in NWell), and finds each declared dummy with its gate on the declared net and no other port's. In this kit an N+ tie is Activ without pSD (the kit's own well tie draws no nSD), so an nwell_ring must lie in NWell with no pSD or nSD.block over it. It prints one line for each cell and fails on any miss, on a missing GDS, and on a missing or garbled declaration.

`make check-antenna` (gisqr/checks/antenna.py) runs the kit's run_drc.py with --antenna_only on every cell of signoff/mixer.toml, each in its own folder under build/antenna and with one KLayout thread, and reads each report database itself. A cell passes only when its run exited 0 and its report parses and holds no marker.

## Cells

| Cell | Devices | Arrangement | Ports |
|---|---|---|---|
| lo_pair | sg13_lv_nmos, 2 x 20 fingers x 4 um / 0.13 um | pair, drains and sources joined | X LOP LON S VSS |
| rf_pair | sg13_lv_nmos, 2 x 32 fingers x 4 um / 0.13 um | pair, sources joined | IFN IFP RFP RFN X VSS |
| inj_mirror | sg13_lv_pmos, units of 2 fingers x 8 um / 1 um, 1 : 24 | mirror, one row, nwell_ring | IINJ X VDD |
| tail_units | sg13_lv_nmos, units of 2 fingers x 5 um / 1 um, 6 bits | unit array, 3 x 21, dummy ring | TBIAS VSS D0 ... D5 |
| example_mirror | sg13_lv_pmos, units of 2 fingers x 2 um / 1 um, 1 : 4 | the mirror call above | IN OUT S B |

All are signed off in `signoff run` (drc, lvs, pex) and pass both own checks. Their parameters are in specs/mixer_2g45.toml, and doc/primitives.rst gives the matching choices and the sizes. inj_mirror gives the injection current, 0.75 of the tail current, from a reference branch of 1/32 of it. tail_units holds the switched part of the tail DAC, 63 units of 15.87 uA for the plan's 1.0 mA between the lowest and highest code. `make` writes build/CELL.gds, build/CELL.spice, build/CELL.guards.json and build/CELL.png for these cells and for example_pair, example_unit_array, example_unit_array_4 and example_unit_array_8, which are built but not signed off.

## Folders

| Folder | Contents |
|---|---|
| gisqr/ | the library (tech, pcells, cell, netlist, route, primitives, blocks, checks) |
| specs/ | block parameters |
| signoff/ | configuration, the locked limits copy, the pending list |
| tests/ | pytest tests, tests/cases for inputs written here, tests/faults for the planted faults, tests/misses.md for listed misses |
| benches/ | ngspice decks; benches/mismatch holds the unit studies, run outside CI |
| doc/ | primitives reference, design review table, build and sign-off times |
