# gisqr

gisqr is a Python library of layout primitives for the IHP SG13G2 1.2 V CMOS process. Every primitive returns a cell that holds its layout, its SPICE subcircuit and its labelled pins together. Devices are drawn by the kit's SG13_dev PCells and composed with klayout.db. The first block is a trimmed sub-harmonic (LO/2) direct-conversion mixer for a 2.45 GHz receiver. This release holds the library core, the pair, mirror, unit array, resistor, capacitor, switch and comparator primitives with their guard rings, two own layout checks (guard rings and dummies, antenna rules), the trim controller's tail search, and the mixer's cells `lo_pair`, `rf_pair`, `inj_mirror`, `tail_units`, the passive cells, `gain_switch`, `tail_switches`, `cmp_tail`, the harmonic generation cell `harmonic_gen`, whose second-harmonic ratio is the first row of the specification that a bench judges, the mixing stage's cells `injection`, `bias`, `cm_amp` and `mixing_stage` with the schematic study that sized them, and the first layout of the whole block, `harmonic_mixer`, with its conversion and supply benches on the extracted netlist, and the offset calibration's `offset_dac` and `comparator_if` placed in it (their offset search is not built yet).

## Set-up

Two commands build and test the project:

    make          # installs the Python dependencies into .venv and builds every view into build/
    make test     # pytest, make check-guards, make check-antenna, make check-rules, then signoff run signoff/mixer.toml

`make signoff` runs the sign-off alone, and `make pending` prints the list of open items. `make check-guards`, `make check-antenna` and `make check-rules` judge the views that build/ holds at the time and never rebuild them first, so run `make` before them.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction and the specification table) |
| KLayout 0.30 (`klayout`) and the klayout Python module | PCells of the kit, layout composition, pictures |
| Magic and Netgen | extraction and LVS inside signoff |
| Python 3.11 with venv, and NumPy | the library, its tests and the benches' post scripts |
| Icarus Verilog, Verilator and ngspice's vlnggen | the trim controller's testbench and its ngspice build |
| ngspice 45 | the value tests of the passive cells and the benches in benches/ |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, layers, rules, models |

signoff is a tool that the project needs. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending), which is the case in this release because most specification rows have no benches yet.

## Layout checks

| Rules | Run by | Command |
|---|---|---|
| the kit's KLayout DRC deck (sg13g2 tables and the extra rules), density only on cells marked density = true | signoff (drc) | `signoff run signoff/mixer.toml` |
| layout against schematic, Magic's extraction matched by Netgen | signoff (lvs) | the same |
| extraction with parasitics (Magic) | signoff (pex) | the same |
| the kit's antenna rules (Ant.a to Ant.i), through the kit's run_drc.py with --antenna_only | the project | `make check-antenna` |
| guard rings and dummies against what each cell's generator declares | the project | `make check-guards` |
| the kit's latch-up distances (LU.a, LU.b) read part by part, and its wide-line spaces (M1.e, M1.f, Mn.e, Mn.f) | the project | `make check-rules` |

signoff leaves the antenna rules out (its drc notes say so), so the project runs them itself on every cell of signoff/mixer.toml. Its LVS is Magic's extraction matched by Netgen, not the kit's KLayout LVS deck, and its extraction (pex) is Magic's as well.

Seven faults are planted by signoff in a copy of the project on every run (tests/faults). The fault lo_device_widened widens the first LO device of lo_pair in the layout only, and if_ports_swapped swaps the labels of rf_pair's IF drains. Both must be caught by lvs of their cell, and with the same patches lo_device_widened_block and if_ports_swapped_block by lvs of harmonic_mixer. The fault guard_ring_deleted deletes the guard ring of inj_mirror from its built GDS, and `make check-guards` must fail on it. The fault tail_bit_opened cuts the Metal4 strap of tail DAC bit 3 in the built GDS of harmonic_gen, at the box that the build writes beside the GDS in harmonic_gen.straps.json, and lvs of harmonic_gen must catch it. The fault bypass_removed drops the bypass capacitor of harmonic_gen together with its TopMetal1 strap and its drops to the channel, and the harmonic_ratio row is meant to catch it. That row still holds without the bypass, so the fault is not caught and stays on signoff/pending as a listed miss.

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
| w, l | "2u", "1u" | finger width and length, within the kit's limits and on its grid, with w at least 0.3 um; a 4 um by 1 um unit at the defaults |
| fingers | 2 | fingers of each unit, even |
| style | common_centroid | common_centroid or row (the branches one after another, for comparison) |
| rows | None | a whole number of rows that divides the units; None chooses as below |
| dummies | True | a dummy unit at each row end, gate on the ring, source and drain on the source net |
| ports, name | | new port names, such as {"OUT": "X"}; the cell's name |

Ports are `IN` (the reference drain and all gates), `OUT` (or `OUT1`, `OUT2`, ... for more outputs), `S` and `B`. `S` and `B` may be given one name, such as {"S": "VDD", "B": "VDD"}, and the source line is then tied to the ring in the cell. Any other two ports with one name are refused.

The order is found by pairing slots that mirror each other through the array's centre and handing the pairs out from the centre outwards, each time to the branch whose placed share is smallest. A branch with an odd count keeps one unit that it cannot pair. That unit takes the centre slot of an odd row, and where two branches have odd counts their two units share the central pair of slots, which leaves each of those centroids off the centre by half a unit width over its count (the least that such counts allow).

| Counts | Rows | Centroids |
|---|---|---|
| every count even, more than 12 units | two rows of equal length, point-symmetric about the centre | coincide |
| at most one odd count, or 12 units or fewer | one row | coincide |
| two or more odd counts | one row, the unpaired units at the centre | off by half a unit over the count |

With `rows=2` every count must be even. More rows can be asked for where they divide the units, such as `ratio=(1, 32, 2), rows=5`, which gives a 5 x 7 grid with the reference on its centre slot. The example above gives the row `D O O R O O D` (R the reference, O the output, D a dummy).

Bad input is refused with a message that names the argument before anything is drawn: a ratio that is not a tuple, is empty, has one entry or holds a zero, a negative, a float or a bool; a device that is not a MOS device of the kit on this machine; sizes off the kit's limits or grid; a guard that cannot tie the device (a substrate_ring around PMOS, an nwell_ring around NMOS); an odd finger count; two rows with an odd count; a row count that is not a whole number or does not divide the units; unknown ports and clashing port names.

With `guard=None` no ring is drawn. The dummies' gates then tie to their own source strips, `B` remains a port of the subcircuit with no pin in the layout, and a PMOS mirror gets an NWell over the whole array. Such a cell is meant for a block whose ring ties the body, and it cannot pass LVS or the latch-up rules on its own.

## The unit array primitive

    dac = gisqr.unit_array("sg13_lv_nmos", bits=6, style="common_centroid")

A unit array holds 2^bits - 1 equal units (the units of the mirror), bit k made of 2^k units with its own drain net. Ports are `G` (all gates), `S` (all sources), `D0` ... `D{bits-1}` and `B`, renamable through `ports` as for the mirror. `bits` runs from 1 to 8, and `w`, `l`, `fingers`, `dummies` and `name` are as for the mirror. A `bits` of 0 or 9, a float, a string or a bool is refused before anything is drawn, as are the mirror's bad sizes, devices and ports.

With `common_centroid` the units lie on a grid whose row and column counts are both odd, chosen nearest a square for the drawn unit size with as few spare slots as possible. Bit 0 takes the centre slot, so it sits on the centre. The spare slots hold dummy units at the ends of the outer rows, in mirrored pairs. Every other bit receives mirrored pairs of slots from the centre outwards, each time the bit whose placed share is smallest, so the centroid of every bit lies on the array's centre. `row` places the bits one after another in one row, for comparison. With `dummies` a ring of dummy units (a dummy row above and below and a dummy unit at each row end) surrounds the array, and a substrate ring (a well ring for PMOS) surrounds everything.

| bits | Units | Grid | Dummy units | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| 4 | 15 | 3 x 5 | 20 | 25.58 x 25.79 | 660 |
| 6 | 63 | 5 x 13 | 42 | 48.68 x 44.63 | 2173 |
| 8 | 255 | 9 x 29 | 86 | 93.86 x 80.33 | 7540 |

These are the example_unit_array_4, example_unit_array and example_unit_array_8 cells of `make` at the default unit (2 fingers of 2 um by 1 um, sg13_lv_nmos). The 8-bit array builds in 0.42 s with its PCell cached and in 2.6 s without, on two cores (doc/build_times.rst).

Each row has a channel below it with one Metal2 track for the source and one for each bit whose units lie in that row. Each strip drops in Metal1 to its own track, so a bit's track never runs over another bit's drain contact, or over any device. The tracks end on Metal3 lines at the sides of the array, the drains on the left and the gate and source on the right, and the ports are labelled on those lines. All rows of units have the same channel depth, so they lie on an even pitch and the centroids hold in microns as well as in slots. Where a row would lie farther than the kit's latch-up distance (20 um, less 1 um kept in hand) from the ring, tie strips of the ring's kind cross the array between rows, as few as keep every row near a tie, in gaps mirrored through the middle row, so the pitch stays symmetric about the centre; the 6-bit and 8-bit arrays above have two each, the 4-bit array none. The mirror's rows get the same strips. Devices of the thick-oxide kinds get one ThickGateOx marker over the whole array.

The netlist has one card for each bit (or branch), with the width and finger count of all its units, and one card for each dummy unit. No card carries m=.

## The resistor primitive

    r = gisqr.resistor("rppd", value="16k", w="1u", segments=8, branches=2,
                       ports={"A1": "IFP", "A2": "IFN", "B1": "CM", "B2": "CM", "SUB": "VSS"})

A resistor is a row of equal straight segments of the kit's rppd PCell, joined in series by metal, with a dummy segment at each end of the row and a substrate ring around it. With `branches=2` the row holds two equal resistors whose segments alternate, for a matched pair. The segment length is solved from `value` with the sheet resistance, the end resistance and the width offsets of the kit's rppd model, read from its model files, and rounded to the 5 nm grid. `cell.resistance` is the value of one branch at typical and 27 C.

| Argument | Default | Values |
|---|---|---|
| device | "rppd" | rppd |
| value | None | the resistance of one branch, such as "16k", "2.45k", "50" or 50.0; give `value` or `length` |
| length | None | the body length of each segment instead of a value, within the kit's 0.5 um to 1 mm and on its grid |
| w | "1u" | segment width, within the kit's 0.5 um to 1 mm and on its grid |
| segments | None | segments of each branch; None chooses the count that makes the row nearest a square |
| branches | 1 | 1, or 2 for a matched pair |
| style | common_centroid | for a pair: common_centroid (ABBA, an even count of segments) or interdigitated (ABAB) |
| dummies | True | a dummy segment at each row end, both heads and body on SUB |
| ports, name | | new port names; the cell's name |

Ports are `A`, `B` and `SUB` (the body terminal of the kit device, tied by the ring), or `A1`, `B1`, `A2`, `B2` and `SUB` for a pair. B ends that share a name are joined in the cell (the centre tap of the IF loads), and a B end named as SUB is tied to the ring (the RF termination to VSS). Any other two ports with one name are refused.

Neighbouring heads are joined by a Metal1 bridge. Heads further apart are joined by a Metal2 track beyond the heads, reached by Metal1 stubs, so a link never runs over another head. The A and B ends are labelled on Metal2 over their heads.

Bad input is refused with a message that names the argument before anything is drawn: a device other than rppd, a width or length past the kit's limits or off its grid, both or neither of `value` and `length`, a value that is not a positive resistance, a value whose segments would be shorter than the kit's shortest or longer than its longest, a value that the grid cannot draw within 0.5 %, a segment count that is not a whole number of at least 1, an odd count in a common-centroid pair, a `branches` other than 1 or 2, an unknown style, unknown or clashing ports and a port named as one of the cell's own inner nodes (n1_1 and so on).

## The capacitor primitive

    c = gisqr.capacitor("cap_cmim", value="2p", unit="28u", ports={"A": "LOG", "B": "LO"})
    c.gds("build/lo_coupling.gds"); c.spice("build/lo_coupling.spice")

A capacitor is made of equal square MIM units (the kit's cmim PCell) in parallel, in a grid of rows by columns. Each unit is its own netlist card, `XC1 A B cap_cmim w=.. l=..`, with the top plate first. `A` is the top plate on TopMetal1 and `B` the bottom plate on Metal5.

| Argument | Default | Values |
|---|---|---|
| device | "cap_cmim" | cap_cmim |
| value | "10p" | a positive capacitance, such as "2p", "11.2p", "300f" or 2e-12 |
| unit | "28u" | the largest side of a unit, from 2.4 um up to the side that gives the kit's 8 pF a unit (72.975 um), on the 5 nm grid |
| ports | | new names for A and B, such as {"A": "LOG", "B": "LO"} |
| name | | the cell's name |

The count is the smallest number of units of side `unit` that reaches `value`, rounded up to the next count that fills a rectangle no more than twice as long as it is high. The drawn side is then the smallest side on the 5 nm grid for which all units together reach `value`. A cell therefore gives at least `value` at typical, and it exceeds it by less than 0.2 % for the mixer's cells. The capacitance of a unit is CJ w l + CJSW 2 (w + l), with CJ from the cap_typ section of the kit's corner library and CJSW from its cmim_core model, both in um. The cell holds the result as `capacitance` (F at typical), `units`, `rows`, `columns` and `side` (um).

The units stand 1.8 um apart, which is the space for the bottom plates (0.6 um each side of the MIM) under the wide Metal5 rule. TopMetal1 and Metal5 straps join neighbouring units in rows and columns, and a Metal5 ring around the array is strapped to every outer unit. The gaps are otherwise left open. `A` is labelled on the top plate of the first unit and `B` on the bottom side of the ring.

Bad input is refused with a message that names the argument before anything is drawn: a device other than cap_cmim; a value that is not a positive capacitance (a string such as "2x", zero, a negative, None or a bool); a value whose array would exceed the kit's recommended MIM area on a chip (174800 um2); a unit under 2.4 um, where the PCell's top plate is narrower than TM1.a; a unit of more than the kit's 8 pF (cmim_maxC) or with a MIM over 5625 um2 (MIM.g); a unit off the grid; a value or unit for which the units would come out under 2.4 um; unknown ports and A and B with one name.

## The switch primitive

    sw = gisqr.switch(w_n="2u", w_p="4u", l="0.13u", fingers=8)
    sw.gds("build/example_switch.gds"); sw.spice("build/example_switch.spice")

A switch is a transmission gate between `A` and `B`, an sg13_lv_nmos and an sg13_lv_pmos in parallel, on when `ON` is at VDD. A small inverter in the cell makes the PMOS gate drive (the internal net `ONB`) from `ON`, so the cell needs one control input. Ports are `A`, `B`, `ON`, `VDD` and `VSS`.

| Argument | Default | Values |
|---|---|---|
| w_n, w_p | "2u", "4u" | finger width of the NMOS and of the PMOS, within the kit's limits and on its grid, and at least 0.3 um |
| l | "0.13u" | channel length of both switch devices |
| fingers | 8 | fingers of each switch device, even; more than 24 go into two rows |
| ports, name | | new port names, such as {"ON": "GAIN_LOW"}; the cell's name |

The inverter is fixed at 2 fingers of 1 um (NMOS) and 2 fingers of 2 um (PMOS) at 0.13 um. Each device is a row of two-finger units (A B A), drawn as for the mirror but with no dummies, the NMOS devices in one substrate ring on `VSS` and the PMOS devices above them in one well ring on `VDD`. The drains face left and the gates and sources right on Metal3 lines, which are joined between the rows through Metal4 straps. `A`, `B` and `ON` are labelled on Metal3 and `VDD` and `VSS` on the rings' bottom sides. `ONB` carries no label.

Bad input is refused with a message that names the argument before anything is drawn: sizes off the kit's limits or grid, finger widths under 0.3 um (narrower unit rows fail DRC and LVS), an odd or non-integer finger count, unknown ports, two ports with one name, and a port named `ONB`.

## The comparator primitive

    cmp = gisqr.comparator(w="4u", l="1u", fingers=4, ports={"INP": "SF", "INN": "REP"})

A comparator decides at the rising edge of `STROBE` whether `INP` is above `INN`, and drives `CMP` to VDD if it is. `CMP` is valid about 2 ns after the edge (under 4 ns at every corner with the extracted wiring) and returns to VSS when `STROBE` falls. A common-centroid PMOS pair feeds an always-on amplifier, so the inputs see almost no clocked charge, and an NMOS StrongARM latch makes the decision. The inputs work from 0.15 to 0.35 V. The arguments are `w`, `l` and `fingers` of the input pair (w at least 1.47 um, fingers even), `ports` (INP, INN, STROBE, CMP, VDD, VSS) and `name`. Sizes off the kit's limits or grid, an odd finger count, unknown or clashing ports and a port named as one of the comparator's own nets are refused before anything is drawn. doc/harmonic.rst gives its decision times, kickback and offset.

## The harmonic generation cell and the trim controller

harmonic_gen is the LO pair with everything that sets its operating point, built by gisqr/blocks/harmonic_gen.py from the parts above and signed off whole. doc/harmonic.rst describes its parts, its layout, the choice of its replica and tail range, and the harmonic bench. The trim controller's tail search is Verilog in trim/trim_ctrl.v. `make trim` lints it with Verilator, runs its Icarus testbench and builds build/trim/trim_ctrl.so with vlnggen, which the harmonic bench loads through d_cosim. `make test` makes it first.

## The mixing stage

injection, bias, cm_amp and mixing_stage are built by gisqr/blocks from the parts above and signed off whole; their sizes are the tables [injection], [bias], [cm_amp] and [load_sources] of specs/mixer_2g45.toml. doc/mixing.rst describes them and the schematic study of harmonic_gen, injection and mixing_stage together, with the trim controller's tail search in the loop, that chose their sizes. The study's commands run outside CI, each corner's runs with one ngspice thread:

    make -C benches/mixing study share loop margin op gaincheck core
    python benches/mixing/sizing.py --jobs 2          # every sizing run of benches/mixing/sizing.toml

## The block

    import gisqr
    mix = gisqr.blocks.harmonic_mixer(spec="specs/mixer_2g45.toml")
    mix.gds("build/mixer.gds"); mix.spice("build/mixer.spice")

harmonic_mixer holds harmonic_gen, the injection source, the mixing stage, the RF termination, an enable switch, the offset DAC and the IF comparator. A missing parameter file, a missing table and a refused size stop with a message that names the file and the table. `mix.lef()` raises NotImplementedError until the LEF step exists. signoff runs the conversion and supply benches on its reduced extracted netlist (benches/block), and doc/block.rst gives its floorplan, its figures and the studies, which run outside CI:

    make -C benches/block conversion supply convergence step iip3 bypass
    make -C benches/block raw_offset kickback startup crossing codestep VIEW=extracted
    make -C benches/offset_dac levels table capacitance mismatch
    make -C benches/comparator_if decision capacitance kickback gain offset

## Benches on reduced netlists

Every bench of the specification is a command bench of signoff. `benches/command.py` reduces signoff's extracted netlist with `benches/reduce.py`, which writes each group of parallel kit MOS fingers as one instance with m and drops every MOS whose four terminals share one net, and runs the bench deck on the reduced copy with one ngspice thread, then its post script. The reduction makes no approximation, and the harmonic bench at tt gives the same figures to 6e-6 on the reduced and the unreduced extraction in 31 s against 410 s. In mismatch runs a merged group draws its length once, as the schematic's card does, so offsets read high against Magic's finger cards (2.09 times for rf_pair); the block's benches therefore write each RF gate as 8 cards (`--split-gates`, `--cards`), which reads rf_pair's offset 15 % high. doc/reduction.rst gives the rules, the refused inputs, the checks of the command and both comparisons. The same command runs a bench by hand:

    python3 benches/command.py --deck benches/harmonic/harmonic.sp --header benches/harmonic/corner_tt.inc \
        --netlist build/harmonic_gen.spice --dir build/harmonic/hand_tt

## Guard rings

    ring = gisqr.guard_ring(cell, "substrate_ring", "VSS", around=None, encloses=None, clearance=0.6, width=0.36)

`guard_ring` draws a tie ring into a `Cell`: Activ, contacts and Metal1 on four sides, with pSD over a substrate_ring, or an NWell over an nwell_ring and everything inside it. `around` defaults to everything drawn so far and `encloses` to every device placed so far. When the net is a port of the cell, the ring's bottom side is its pin.

Every ring and every dummy that a primitive draws is declared, and `Cell.gds(path)` writes the declaration beside the GDS as NAME.guards.json: each ring's kind, net and the devices it encloses, and each dummy with the net its gate is tied to.

`make check-guards` (gisqr/checks/guards.py) reads every cell of signoff/mixer.toml and, from its GDS alone, finds each declared ring as a closed loop of Activ with the right implant, contacted to Metal1 on all four sides, on the declared net and no other port's, around all of its declared devices (and, for an nwell_ring, with those devices in NWell), and finds each declared dummy with its gate on the declared net and no other port's. In this kit an N+ tie is Activ without pSD (the kit's own well tie draws no nSD), so an nwell_ring must lie in NWell with no pSD or nSD.block over it. It prints one line for each cell and fails on any miss, on a missing GDS, and on a missing or garbled declaration.

`make check-antenna` (gisqr/checks/antenna.py) runs the kit's run_drc.py with --antenna_only on every cell of signoff/mixer.toml, each in its own folder under build/antenna and with one KLayout thread, and reads each report database itself. A cell passes only when its run exited 0 and its report parses and holds no marker.

`make check-rules` (gisqr/checks/rules.py) reads every cell of signoff/mixer.toml with the klayout module and stands in for six of the kit's rules as their text reads: every part of an N+ Activ outside NWell within 20 um of a P+ substrate tie (LU.b) and of a P+ Activ in NWell within 20 um of an N+ well tie (LU.a), the ties grown in steps of 0.5 um as the kit's deck grows them; and on Metal1 to Metal5 the space beside a line wider than 0.3 um (Metal1) or 0.39 um over a run of more than 1 um (M1.e, Mn.e), and beside a line wider than 10 um over more than 10 um (M1.f, Mn.f). The kit's deck reads LU.b for a whole Activ at once, so an Activ that reaches a tie's distance at one end passes however far its other end lies, and its Mn.e passes two separate Metal5 lines closer than 0.24 um beside a 2 um line (tests/misses.md), so signoff's drc, which runs that deck, does not stand for these rules. It prints one line for each cell, with the rule, the count and the first places, and fails on any find, a missing or unreadable GDS, a GDS of another top cell, or a crash.

## Cells

| Cell | Devices | Arrangement | Ports |
|---|---|---|---|
| lo_pair | sg13_lv_nmos, 2 x 20 fingers x 4 um / 0.13 um | pair, drains and sources joined | X LOP LON S VSS |
| rf_pair | sg13_lv_nmos, 2 x 32 fingers x 4 um / 0.13 um | pair, sources joined | IFN IFP RFP RFN X VSS |
| inj_mirror | sg13_lv_pmos, units of 2 fingers x 1 um / 0.25 um, 1 : 24 | mirror, one row, nwell_ring | IINJ X VDD |
| tail_units | sg13_lv_nmos, units of 4 fingers x 5 um / 1 um, 6 bits | unit array, 7 x 9, dummy ring | TBIAS VSS D0 ... D5 |
| load_res | rppd, 2 x 32 kohm, 8 segments each of 1 um x 15.295 um | resistor pair, ABBA, dummies, substrate ring | IFP CM IFN VSS |
| shunt_res | rppd, 2 x 1.40 kohm, 2 segments each of 1 um x 2.45 um | resistor pair, ABBA, dummies, substrate ring | IFP SHP IFN SHN VSS |
| bias_res | rppd, 2 x 2.5 kohm, 2 segments each of 1 um x 4.595 um | resistor pair, ABBA, dummies, substrate ring | GP VB GN VSS |
| term_res | rppd, 2 x 50 ohm, 1 segment each of 10 um x 1.655 um | resistor pair, AB, substrate ring, B ends on the ring | RFP RFN VSS |
| bypass_cap | cap_cmim, 12 units of 24.895 um, 11.2 pF | capacitor, 3 x 4 | S VSS |
| lo_coupling | cap_cmim, 2 units of 25.77 um, 2.0 pF | capacitor, 1 x 2 | LOG LO |
| rf_coupling | cap_cmim, 4 units of 25.77 um, 4.0 pF | capacitor, 2 x 2 | RFG RF |
| gain_switch | sg13_lv_nmos 32 x 2 um and sg13_lv_pmos 32 x 10 um at 0.13 um, inverter 2 x 1 um and 2 x 2 um | switch, two rows a device, substrate and well rings | SHP SHN GAIN_LOW VDD VSS |
| tail_switches | sg13_lv_nmos, switch k of 2^k units of 2 fingers x 2 um / 0.13 um | one switch per bit of tail_units, substrate ring | D0 ... D5 S TAIL0 ... TAIL5 VSS |
| cmp_tail | sg13_lv_pmos input pair 4 x 4 um / 1 um, NMOS loads, NMOS StrongARM latch, 25 devices | comparator, substrate ring, well ring, pair ring | SF REP STROBE CMP VDD VSS |
| harmonic_gen | lo_pair, tail_units, tail_switches, the base and reference mirror, the replica finger and its bias, bypass, LO coupling, RC filter, cmp_tail | one row of parts over a routing channel | X LOP LON IBIAS TAIL0 ... TAIL5 STROBE CMP_TAIL VDD VSS |
| injection | inj_mirror, a reference DAC of sg13_lv_nmos at 1 um (base and bits 5 to 3 of 5 um fingers, bits 2 to 0 of 3, 1.7 and 0.9 um) with a 2 x 1 um / 0.13 um switch a bit | one row of parts over a routing channel | IBIAS TAIL0 ... TAIL5 X VDD VSS |
| bias | sg13_lv_nmos unit 4 x 5 um / 1 um on IBIAS, sg13_lv_pmos mirror 1 : 4 : 1 of 2 x 4 um / 1 um, replica of 32 RF fingers on VBRF over 6.25 kohm, 37.5 kohm for VREF | one row of parts over a routing channel | IBIAS VBRF VREF VDD VSS |
| cm_amp | sg13_lv_nmos pair 2 x 2 um / 1 um a side, sg13_lv_pmos mirror load, 5 um / 1 um tail on IBIAS, two 0.3 pF cap_cmim from PG to the outputs | one row of parts over a routing channel | CM VREF PG IFP IFN IBIAS VDD VSS |
| enable | sg13_lv_nmos 2 x 1 um / 0.13 um from IBIAS to VSS, driven by an inverter of EN | two substrate rings and a well ring | EN IBIAS VDD VSS |
| harmonic_mixer | term_res, harmonic_gen, enable, offset_dac; injection, mixing_stage and comparator_if turned over | two rows facing one routing channel | VDD VSS LOP LON RFP RFN IFP IFN IBIAS EN GAIN TAIL0 ... TAIL5 STROBE CMP_TAIL OFS0 ... OFS4 OFS_HALF CMP_OFS |
| offset_dac | 64 sg13_lv_nmos sinks of 2 x 2 um / 10 um (a 6-bit unit array and one more), NMOS switch pairs sized with their sinks, six inverters, a diode of 18 units fed from IBIAS through a 4 : 1 PMOS mirror | unit arrays and a row of switches over a routing channel | IFP IFN OFS0 ... OFS4 OFS_HALF IBIAS VDD VSS |
| comparator_if | two auto-zeroed sg13_lv_nmos pair stages (4 x 1.5 um / 0.5 um) behind 100 fF cap_cmim, a StrongARM latch, a delay line | one row of parts over a routing channel | INP INN CM STROBE ON CMP VDD VSS |
| mixing_stage | rf_pair, two rf_coupling, bias_res, PMOS load sources 2 x 48 fingers x 8 um / 1 um, load_res, shunt_res, gain_switch, an inverter, cm_amp, bias | one row of parts over a routing channel | X RFP RFN IFP IFN IBIAS GAIN VDD VSS |
| example_mirror | sg13_lv_pmos, units of 2 fingers x 2 um / 1 um, 1 : 4 | the mirror call above | IN OUT S B |

All are signed off in `signoff run` (drc, lvs, pex) and pass the three own checks. Their parameters are in specs/mixer_2g45.toml, doc/primitives.rst gives the matching choices and the sizes of the matched primitives, and doc/passives.rst those of the resistors, capacitors and the gain switch. inj_mirror gives the injection current, nominally 0.75 of the tail current, from the injection cell's reference branch of 1/32 of it; doc/mixing.rst gives the share that results (0.76 to 0.98 over the codes and corners). tail_units holds the switched part of the tail DAC, 63 units of 15.87 uA for the plan's 1.0 mA between the lowest and highest code. `make` writes build/CELL.gds, build/CELL.spice, build/CELL.guards.json and build/CELL.png for these cells and for example_pair, example_switch, example_unit_array, example_unit_array_4 and example_unit_array_8, which are built but not signed off. The shunt_res value of 1.4 kohm a side and the load_res value of 32 kohm a side were chosen in the mixing stage's study (doc/mixing.rst).

## Folders

| Folder | Contents |
|---|---|
| gisqr/ | the library (tech, pcells, cell, netlist, route, primitives, blocks, checks) |
| specs/ | block parameters |
| signoff/ | configuration, the locked limits copy, the pending list |
| tests/ | pytest tests, tests/cases for inputs written here, tests/faults for the planted faults, tests/misses.md for listed misses |
| benches/ | ngspice decks and their post scripts; command.py and reduce.py run a bench on a reduced netlist, and common.mk holds what the bench folders' Makefiles share; benches/harmonic holds the harmonic bench that signoff runs, the fixed-code study, the convergence study and the probe of S; benches/mixing holds the mixing stage's study, its sizing runs and its loop, share, margin, operating-point, gain-check and wire-resistance runs; benches/mismatch, switch, passives, tail_switches, comparator and squarelaw hold studies run outside CI |
| trim/ | the trim controller, its Icarus testbench and its d_cosim build |
| doc/ | references of the matched primitives, of the passives and gain switch, of the harmonic generation cell, of the mixing stage and of the reduced netlists, design review table, build and sign-off times |
