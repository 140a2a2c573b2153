# gisqr

gisqr is a Python library of layout primitives for the IHP SG13G2 1.2 V CMOS process. Every primitive returns a cell that holds its layout, its SPICE subcircuit and its labelled pins together. Devices are drawn by the kit's SG13_dev PCells and composed with klayout.db. The first block is a trimmed sub-harmonic (LO/2) direct-conversion mixer for a 2.45 GHz receiver. This release holds the library core and the mixer's two pair cells, `lo_pair` and `rf_pair`.

## Set-up

Two commands build and test the project:

    make          # installs the Python dependencies into .venv and builds every view into build/
    make test     # pytest, then signoff run signoff/mixer.toml

`make signoff` runs the sign-off alone, and `make pending` prints the list of open items.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction and the specification table) |
| KLayout 0.30 (`klayout`) and the klayout Python module | PCells of the kit, layout composition, pictures |
| Magic and Netgen | extraction and LVS inside signoff |
| Python 3.11 with venv | the library and its tests |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, layers, rules, models |

signoff is a tool that the project needs. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending), which is the case in this release because the specification rows have no benches yet.

Two faults are planted by signoff in a copy of the project on every run (tests/faults). One widens the first LO device of lo_pair in the layout only, and one swaps the labels of rf_pair's IF drains. Both must be caught by lvs.

The plan names the kit's KLayout decks for the layout checks. signoff runs the kit's KLayout DRC deck, but its LVS is Magic's extraction matched by Netgen, not the kit's KLayout LVS deck, and its extraction (pex) is Magic's as well.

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

## Cells

| Cell | Devices | Join | Ports |
|---|---|---|---|
| lo_pair | sg13_lv_nmos, 2 x 20 fingers x 4 um / 0.13 um | drains and sources | X LOP LON S VSS |
| rf_pair | sg13_lv_nmos, 2 x 32 fingers x 4 um / 0.13 um | sources | IFN IFP RFP RFN X VSS |

Both are common centroid with dummies. Their parameters are in specs/mixer_2g45.toml. `make` writes build/CELL.gds, build/CELL.spice and build/CELL.png for both cells and for example_pair, the call above.

## Folders

| Folder | Contents |
|---|---|
| gisqr/ | the library (tech, pcells, cell, netlist, route, primitives, blocks) |
| specs/ | block parameters |
| signoff/ | configuration, the locked limits copy, the pending list |
| tests/ | pytest tests, tests/misses.md for listed misses |
| doc/ | design review table, build and sign-off times |
