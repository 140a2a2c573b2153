Matched primitives
==================

The pair, the mirror and the unit array are drawn for matching in the same way. Every device is a row of one-finger kit devices that share their source and drain strips, so a row is one diffusion with a dummy at each end, and a tie ring encloses the whole cell. The pictures below are the ``build/CELL.png`` files that ``make`` writes.

Units
-----

A unit of the mirror and the unit array is ``fingers`` fingers (2 by default, always even) of width ``w`` and length ``l`` that start and end on a source strip, with the drain strips between. Neighbouring units share the source strip between them, so only sources meet at a unit boundary and units of any two nets can stand side by side. The default unit is 2 fingers of 2 um by 1 um, a channel longer than the minimum for matching and output resistance.

The mismatch that a unit size gives follows from the kit's mismatch parameters (the mismatch sections of its MOS library), which draw for each netlist card

.. list-table::
   :header-rows: 1

   * - Device
     - sigma of the threshold shift (A_VT)
     - sigma of the current factor
   * - sg13_lv_nmos
     - 3.9 mV um / sqrt(W L)
     - 0.5 % um / sqrt(W L)
   * - sg13_lv_pmos
     - 2.2 mV um / sqrt(W L)
     - 0.33 % um / sqrt(W L)

with W the card's whole width. A card also draws its width (4 nm) and its length (2 nm) once, whatever its size, so that part of the spread does not shrink with area. The spread of a unit's current at a fixed gate voltage is (gm/ID) A_VT / sqrt(W L) combined with the current-factor term, and the difference between two units is sqrt(2) times that.

Mirror
------

.. image:: ../build/example_mirror.png
   :width: 600

Slots that mirror each other through the array's centre are paired, and the pairs are handed out from the centre outwards, each time to the branch whose placed share is smallest. A branch with an odd count keeps one unit that it cannot pair, which takes the centre slot of an odd row. The centroids then coincide exactly, and where two branches have odd counts they are off the centre by half a unit width over the count. Up to 12 units, or with any odd count, the units lie in one row; more units with even counts lie in two rows of equal length. example_mirror (sg13_lv_pmos, 1 : 4, unit 4 um by 1 um) is the row ``D O O R O O D``, and by the table above its reference unit has a threshold sigma of 2.2 / sqrt(4) = 1.1 mV.

.. image:: ../build/inj_mirror.png
   :width: 600

inj_mirror feeds the injection current into node X. Its reference branch carries 1/32 of the tail current (18 to 58 uA over the tail's 0.57 to 1.86 mA), and 24 output units give 0.75 of the tail current, nominally. The unit is 2 fingers of 1 um by 0.25 um (sg13_lv_pmos), one row of 25 units with the reference at the centre and a dummy unit at each end, in an nwell_ring whose net is VDD, with the sources tied to the ring. The unit was 2 fingers of 8 um by 1 um until the mixing stage's study showed that its drain capacitance at X costs gain (Mixing stage, Choices).

Unit array
----------

.. image:: ../build/tail_units.png
   :width: 600

The grid has an odd number of rows and of columns, so bit 0 takes the centre slot. The spare slots hold dummy units at the ends of the outer rows. Every other bit receives mirrored pairs of slots from the centre outwards, so its centroid lies on the centre, and the bits take the pairs in turn by their placed share, which spreads each bit over the whole array rather than in a band. Rows of units share one channel depth and lie on an even pitch, except where a tie strip crosses the array. The kit's latch-up rules (LU.a, LU.b) keep every part of a device's Activ within 20 um of a tie, so where the ring alone leaves a row farther than 19 um from it, the fewest strips that bring every row within 19 um cross the array between rows, in gaps mirrored through the middle row, which keeps the rows symmetric about the centre; tail_units has two, after its third and its sixth row. A ring of dummy units surrounds the array. Each row's strips drop in Metal1 to their own Metal2 track in the channel below the row, so no track runs over a device.

tail_units is the switched part of the tail DAC: 63 units of 15.87 uA give the plan's 1.0 mA between the lowest and the highest code, on a grid of 7 rows by 9 columns. The unit is 4 fingers of 5 um by 1 um (sg13_lv_nmos, W = 20 um). It runs near weak inversion, so that its saturation voltage stays well under the 0.2 V at node S at every corner and leaves room for the bit switch. The first unit drawn, 2 fingers of 5 um (W = 10 um), had a vdss of 0.165 V at slow_hot in the same unit_op run, which left 35 mV for the switch, and the unit was widened for that reason.

Operating points
----------------

These figures are the lines that ``make -C benches/mismatch`` prints (decks in benches/mismatch, logs in build/mismatch), run on the schematics of this release with ideal sources on the drains. The tail unit is biased by a diode-connected unit of the same array fed 15.87 uA, with the measured unit's drain at 0.2 V (unit_op).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs (V)
     - gm/ID (1/V)
     - vdss (V)
     - I at 0.2 V over the reference
     - I at 0.5 V over I at 0.2 V
   * - tt
     - 0.279
     - 19.5
     - 0.127
     - 0.935
     - 1.250
   * - slow_hot
     - 0.287
     - 16.4
     - 0.148
     - 0.932
     - 1.235
   * - slow_cold
     - 0.360
     - 24.5
     - 0.101
     - 0.864
     - 1.286
   * - fast_cold
     - 0.275
     - 24.4
     - 0.102
     - 0.933
     - 1.271

A unit at 0.2 V carries 0.86 to 0.94 of what a diode-connected unit carries, because its drain sits 80 to 160 mV below the diode's. This error is common to all bits, so the bias of the tail DAC must set the unit current with its reference unit's drain at the voltage of node S, not with a plain diode.

inj_mirror with X held at 0.5 V (mirror_op), the output current over 24 times the reference current:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vsg at 28 / 59 uA (V)
     - vdss of the output (V)
     - Ratio at 28 / 59 uA
   * - tt
     - 0.673 / 0.807
     - 0.265 / 0.354
     - 1.004 / 0.986
   * - slow_hot
     - 0.712 / 0.859
     - 0.292 / 0.389
     - 0.979 / 0.959
   * - slow_cold
     - 0.728 / 0.850
     - 0.232 / 0.314
     - 0.973 / 0.959
   * - fast_cold
     - 0.628 / 0.746
     - 0.233 / 0.313
     - 1.032 / 1.010

The ratio follows the output's source-drain voltage (VDD - 0.5 V) against the diode's Vsg, and with 0.25 um devices it lies between 0.959 and 1.032 over the corners and currents, several times its random spread. In the injection cell X is not held at 0.5 V, and the share that results is given in Mixing stage, Injection source.

Mismatch against a Monte Carlo
------------------------------

The hand values from the kit's A_VT were compared with a Monte Carlo of the schematic at tt: 200 samples, one thread, seed 20250 for the tail units and 20251 for the mirror, each sample a fresh parse of the netlist (``mc_source``), so that the kit's draws are new for every sample. The same seed gives the same first sample again (difference 0 in the log). With 200 samples a sigma is known to about 5 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand value
     - Monte Carlo
   * - tail unit (bit 0, W L = 20 um2) sigma(I)/I, 19.5 x 3.9 / sqrt(20) mV with 0.5 / sqrt(20) %
     - 1.71 %
     - 1.79 %
   * - bit 5 (32 units, W L = 640 um2) sigma(I)/I
     - 0.30 %
     - 0.32 %
   * - step at the major carry (bit 5 against bits 0 to 4), sigma
     - 0.137 LSB
     - 0.132 LSB
   * - inj_mirror ratio at 59 uA, A_VT and current factor
     - 1.52 %
     - 1.50 % with the width and length draws off, 1.66 % with them
   * - inj_mirror ratio at 59 uA, with the width and length draws
     - 1.74 %
     - 1.66 %
   * - inj_mirror ratio at 28 uA, with the width and length draws
     - 2.25 %
     - 2.20 %

The carry step's hand value is sqrt(63) times the unit's spread, with the length draw of each card added. For the mirror the threshold term of the 0.5 um2 reference dominates (3.1 mV sigma by the kit's A_VT, 3.14 mV in the samples), and the length draw adds to it, because the PMOS current at 0.25 um goes as l^-0.73 (d ln I / d ln l from the run's sensitivity passes) and the kit draws the same deviation on the 48-finger output as on the 2-finger reference. It makes up about a fifth of the ratio's variance at 59 uA. The 8 um by 1 um units that the mirror had before gave 0.43 % at 59 uA on the same deck at commit 766a2e2.

The Monte Carlo ran at tt only. At the cold corners gm/ID is 25 % higher, which would put the carry sigma near 0.17 LSB; that is arithmetic on the tt result, not a run. The bit switches, the wiring and the extracted netlists are in none of these runs.

Commands
--------

::

    make                        # build/*.spice
    make -C benches/mismatch    # every run, then every figure line

The whole set took 37 s on one core here, most of it the tail Monte Carlo (0.15 s a sample).
