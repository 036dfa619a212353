Primitives
==========

The primitives are the drawn devices that every block of tiara-pairs is built from. Each generator is a Python function that returns a gdstk cell and the SPICE subcircuit of the same device, written from the same parameters, so the layout and the schematic that LVS compares cannot drift apart.

This page covers ``fet``, ``guard``, ``pair``, ``mirror``, ``mim`` and ``resistor``, their testbenches and the layout check.

Using a generator
-----------------

Call the generator and write both views::

    from tiara.layout.fet import fet

    cell, subcircuit = fet("fet_n", "n", w=2.5, l=1, fingers=8)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds("fet_n.gds")
    open("fet_n.spice", "w").write(subcircuit.render())

To add a cell to the library, give it a line in ``CELLS`` of ``tiara/build.py`` and in ``signoff/primitives.toml``, then run ``make cells`` so that its netlist is committed in ``cells/``.

fet
---

``fet(name, kind, w, l, fingers, ring=True)`` draws one transistor as a row of vertical gate fingers over a single diffusion. Sources and drains alternate, starting with a source at the left end. The fingers are joined by a poly bar below the diffusion, which is contacted along its length and strapped on li to a met1 gate pad at the left. Each drain strip rises on met1 to a drain bar above the device, and each source strip falls to a source bar below it. The threshold marker (lvtn) covers the whole diffusion.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ``kind``
     - ``n`` for sky130_fd_pr__nfet_01v8_lvt, ``p`` for sky130_fd_pr__pfet_01v8_lvt
     - one of the two
   * - ``w``
     - width of one finger, um
     - 0.42 um or more, on the 0.005 um grid
   * - ``l``
     - gate length, um
     - 0.35 um or more, on the 0.005 um grid
   * - ``fingers``
     - number of gate fingers, a whole number
     - 1 or more
   * - ``ring``
     - draw the device's own guard ring
     - 

A parameter outside its limit raises ``ValueError`` with the parameter's name, its value and the limit. The floors of ``w`` and ``l`` are the smallest sizes that the kit's binned models cover. The nfet model reaches down to 0.15 um, but both types take the pfet's 0.35 um floor, so that a cell and its complementary dual can keep the same lengths.

The subcircuit holds one device with ``W`` equal to ``w`` times ``fingers`` and ``nf`` equal to ``fingers``. Magic extracts one device a finger, and the sign-off LVS merges them.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - D
     - met1
     - drain bar above the diffusion
   * - G
     - met1
     - gate pad left of the diffusion
   * - S
     - met1
     - source bar below the gate bar
   * - B
     - met1
     - bottom side of the guard ring

Cells in the library
~~~~~~~~~~~~~~~~~~~~

The library signs off four instances of ``fet``. fet_n and fet_p have 20 um of width in all, so that 10 uA stays out of strong inversion, which the threshold-shift comparison needs. The two ``_min`` cells are the smallest device the generator accepts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers x W / L (um)
     - Area (um2)
     - Wiring (fF)
     - gm/Id at 10 uA, tt (1/V)
   * - fet_n
     - nfet_01v8_lvt
     - 8 x 2.5 / 1
     - 82.6
     - 10.0
     - 19.9
   * - fet_p
     - pfet_01v8_lvt
     - 8 x 2.5 / 1
     - 84.8
     - 23.5
     - 11.7
   * - fet_n_min
     - nfet_01v8_lvt
     - 1 x 0.42 / 0.35
     - 14.1
     - 1.0
     - 
   * - fet_p_min
     - pfet_01v8_lvt
     - 1 x 0.42 / 0.35
     - 15.0
     - 3.8
     - 

Area and wiring capacitance are the figures of ``signoff run signoff/primitives.toml`` at commit 81902f4, which passed drc, lvs and pex for all four cells. The gm/Id figures are printed by ``tests/test_inversion.py`` in ``make test`` at the same commit, at vds = 0.6 V.

guard
-----

``draw_guard(cell, kind, inner)`` draws a closed ring of tap around a box, with li and met1 over the whole ring and contacts on a pitch along each side. ``guard(name, kind, width, height)`` returns a lone ring with its (empty) subcircuit.

.. list-table:: Ring kinds
   :header-rows: 1

   * - Kind
     - Ring
     - Used around
   * - ``p``
     - p+ tap, tied to the bulk port, which is VSS in a block
     - NMOS devices
   * - ``n``
     - n+ tap in an n-well that covers the ring and everything inside it, tied to the bulk port, which is VDD in a block
     - PMOS devices

Only VSS taps the substrate. A PMOS cell on its own therefore leaves the substrate untied, and Magic's extraction reports it as ``untied_substrate``.

pair
----

``pair(name, kind, w, l, fingers)`` draws a differential pair as two rows of ``fingers`` gate fingers each. The top row runs A B B A A B B A and so on, and the bottom row is its complement, so both sides share one centroid in x and in y. Side A is M1 and side B is M2. A shorted dummy finger on its own diffusion closes each end of each row, and the whole pair sits in one ring.

Every finger has its own contacted gate head on the side that faces the other row. The middle channel holds a met2 bar for G2, shared by both rows, and one G1 bar for each row. Sources and drains are strapped on met1 away from the middle to three met2 bars for each row (S, D1, D2). Met1 risers beside the rows join the two rows' bars, with D1 and G1 on the left and S and D2 on the right. The drains of the two sides therefore cross on met2. Adjacent fingers share a drain only when they belong to the same side, so each row begins and ends with a drain.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ``kind``
     - ``n`` or ``p``, as for ``fet``
     - one of the two
   * - ``w``, ``l``
     - finger width and gate length, um
     - as for ``fet``
   * - ``fingers``
     - fingers per side
     - an even number, 2 or more

An odd ``fingers`` is refused, because it would put more of one side in the top row and part the two centroids in y.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - D1, G1
     - met2
     - drain and gate of side A (M1)
   * - D2, G2
     - met2
     - drain and gate of side B (M2)
   * - S
     - met2
     - common source
   * - B
     - met1
     - bulk, ring and every dummy terminal

mirror
------

``mirror(name, kind, w, l, ratio, rows=1)`` draws a current mirror of ``1:k`` or ``1:k:m`` units in one row or two. Each unit is two fingers of ``w / 2`` with their drain between them, so every unit starts and ends on a source and any order of units can share one diffusion. The diode unit is placed in the middle, and the output units are spread about it in mirrored pairs. Where an odd count cannot be mirrored, units are swapped until the worst centroid error of any output is as small as it can be (1:3:10 ends within 0.17 of a unit). A shorted dummy finger closes each end of the row.

The sources, the bulk and the ring are one net (S), which is VSS for an NMOS mirror and VDD for a PMOS one. Every gate is strapped on met1 to a met2 bar below the row, and the diode's two gate heads are tied on met1 to its drain, which makes that bar the IN port. Each output has its own met2 bar above the row.

With ``rows=2`` a long mirror is folded into two rows that face each other across one shared gate bar, so that it is about half as long. The one-row order is dealt out with its even slots to the top row and its odd slots to the bottom row. Because that order is symmetric about its middle, the two rows come out symmetric about the centre point of the array, and each output keeps its centroid there in both x and y. Units are then swapped between any two slots while the worst centroid error in x or y falls (1:3:12 ends within 0.17 of a unit). Each row ends in a shorted dummy finger, and an odd unit count leaves one shorted dummy unit at the end of the bottom row, so the rows stay equal. Each output has a met2 bar outward of each row, and a met1 riser beside the rows joins the two, the first output on the left and the second on the right. The op-amp's bias mirror of 1:3:12 units is drawn this way, 81 um long where one row would be 148 um. So are the dual's pfet sources of 1:3:13 units, 89 um long with their dummy unit.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ``w``
     - width of one unit, um, drawn as two fingers
     - 0.84 um or more, on a 0.01 um step
   * - ``l``
     - gate length, um
     - as for ``fet``
   * - ``ratio``
     - ``(1, k)`` or ``(1, k, m)``
     - whole numbers of 1 or more, starting with 1
   * - ``rows``
     - rows of units, facing each other across the gate bar
     - 1 or 2

A ratio that is not a sequence of two or three positive whole numbers starting with 1 raises ``ValueError``, as does a float such as ``4.0``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - IN
     - met2
     - diode drain and every gate
   * - OUT1, OUT2
     - met2
     - output drains, ``k`` and ``m`` units
   * - S
     - met1
     - common source, bulk, ring and every dummy terminal

Matched cells in the library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Size
     - Area (um2)
     - Wiring (fF)
   * - pair_n
     - ``pair``, n
     - 4 fingers of 2 / 2 per side
     - 229.8
     - 23.6
   * - pair_p
     - ``pair``, p
     - 4 fingers of 2 / 2 per side
     - 233.2
     - 55.5
   * - pair_n_min, pair_p_min
     - ``pair``
     - 2 fingers of 0.42 / 0.35 per side
     - 70.9, 72.7
     - 8.0, 19.1
   * - mirror_n
     - ``mirror``, n
     - 1:4, unit 2 / 2
     - 141.1
     - 12.3
   * - mirror_p
     - ``mirror``, p
     - 1:4, unit 2 / 2
     - 145.0
     - 33.5
   * - mirror_n_min
     - ``mirror``, n
     - 1:1, unit 0.84 / 0.35
     - 26.7
     - 1.6
   * - mirror_p_min
     - ``mirror``, p
     - 1:3, unit 0.84 / 0.35
     - 38.7
     - 9.9
   * - mirror3_n
     - ``mirror``, n
     - 1:3:10, unit 2 / 2
     - 366.9
     - 41.0
   * - mirror2_n
     - ``mirror``, n, two rows
     - 1:3:12, unit 2 / 2
     - 362.1
     - 41.3
   * - mirror2_p
     - ``mirror``, p, two rows
     - 1:3:13, unit 2 / 2, one dummy unit
     - 405.5
     - 97.5

The figures are those of ``signoff run signoff/primitives.toml --only drc,lvs,pex`` at commit c8046de, which passed drc, lvs and pex for every cell. The mirror2_n row is from ``signoff run signoff/primitives.toml`` at commit bb06639, where it passed drc, lvs and pex too, and the mirror2_p row from the same command at commit e6f2613. mirror2_p is the p twin of mirror2_n at the ratio of the dual op-amp's pfet sources, whose 17 units leave one dummy unit at the right end of the lower row, in one n-well ring tied to S. The extracted pair_n puts 6.8 fF on D1 and 7.3 fF on D2, because the D2 bars are longer. The difference does not change the DC offset, but it is a small AC asymmetry to count where the pair drives a high impedance.

mim
---

``mim(name, size, count)`` draws ``count`` square cap_mim_m3_1 units of ``size`` um in the squarest grid that holds them, filled row by row from the lower left. The units stand 1.2 um apart, which is the kit's bottom-plate spacing (capm.2b). One met3 sheet under the whole array is the bottom plate, with a 1 um tab on its left side for the BOT label. Each top plate (capm) carries a full field of via3 up to a met4 plate, and 2 um wide met4 bridges join every unit to its right and upper neighbours. A p-tap ring 1 um outside the met3 ties the substrate under the array to B.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ``size``
     - side of one square unit, um
     - 2 um to 30 um, on the 0.005 um grid
   * - ``count``
     - number of units, a whole number
     - 1 or more

The limits of ``size`` are those of the kit's own device generator for cap_mim_m3_1, which are read from its defaults. The subcircuit holds one sky130_fd_pr__cap_mim_m3_1 for each unit, with ``W`` and ``L`` equal to ``size`` and the top plate first, as LVS expects.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TOP
     - met4
     - over the first unit, at the lower left
   * - BOT
     - met3
     - the tab on the left side
   * - B
     - met1
     - the ring's lower side

Note that a met3 label over a capm would name the top plate in Magic, so BOT must stay on the tab.

resistor
--------

``resistor(name, length, count, dummies=True)`` draws ``count`` res_high_po_0p35 units side by side, 0.48 um apart (poly.9), and joins them in series on li, tops and bottoms in turn. The string runs from P at the bottom of the first unit to M at the free end of the last one, which is its bottom for an even count and its top for an odd one. Each unit is a 0.35 um poly strip whose body of ``length`` um lies under the resistor marker (poly.res). Each end has a 2.08 um head with one 0.19 x 2 um contact slot, which starts at the marker's edge and is covered by li. With ``dummies``, one more strip at each end of the row has both heads tied on li to the ring, so that the end units see the same neighbours as the inner ones. LVS drops these shorted dummies. RPM, PSDM and NPC cover every strip, and the p-tap ring, 0.48 um from the poly, ties the body terminal to B.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ``length``
     - body length of one unit (the marked length), um
     - 0.51 um or more, on the 0.005 um grid
   * - ``count``
     - number of units in series, a whole number
     - 1 or more
   * - ``dummies``
     - draw a shorted dummy strip at each end
     - 

The kit's device generator allows a body of 0.5 um. Magic's GDS reader, however, gives each head 0.08 um of the marked body, so a 0.5 um body reads as 0.34 um and fails the resistor's 0.35 um width rule. The floor is therefore 0.51 um. Magic reports the marked length as the unit's ``l``, so the subcircuit's ``L`` is ``length``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - P
     - met1
     - bottom head of the first unit
   * - M
     - met1
     - free head of the last unit
   * - B
     - met1
     - the ring's lower side

To size a string, use the kit's res_high_po model. At the nominal corner one unit is a head of 345.83 ohm per square over w_eff + 0.1558 um and a body of 325 ohm per square over (``length`` + 0.247 um) / w_eff, where w_eff is 0.326 um for the 0.35 um strip. That is 717.6 ohm plus 996.5 ohm for every um of ``length`` + 0.247 um, and the body's temperature coefficient is referred to 30 C. res_200k therefore has ten units of 19.135 um, which give 200.02 kohm at 27 C.

Passive cells in the library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Size
     - Area (um2)
     - Wiring (fF)
   * - mim_1p
     - ``mim``
     - 4 units of 11 x 11 um
     - 731.5
     - 63.8
   * - mim_min
     - ``mim``
     - 1 unit of 2 x 2 um
     - 34.0
     - 1.5
   * - mim3
     - ``mim``
     - 3 units of 5 x 5 um, one row part-filled
     - 226.3
     - 15.0
   * - res_200k
     - ``resistor``
     - 10 units of 19.135 um, with dummies
     - 291.5
     - 6.3
   * - res_min
     - ``resistor``
     - 1 unit of 0.51 um, with dummies
     - 27.1
     - 1.4
   * - res3_bare
     - ``resistor``
     - 3 units of 2 um, no dummies
     - 33.1
     - 2.6

The figures are those of ``signoff run signoff/primitives.toml -j 2`` at commit 5390af2, which passed drc, lvs and pex for every cell. mim_min, mim3, res_min and res3_bare are kept in the library so that the generators' edges (one unit, a part-filled grid, the shortest body, an odd string without dummies) are checked on every run.

Of the 63.8 fF of wiring that Magic extracts on mim_1p, 47.0 fF lies between TOP and BOT. Most of it is Magic's met4-to-met3 overlap term, which it applies even where the top plate lies between the two metals. That term alone gives about 40 fF for the four met4 plates (471 um2 at 84 aF/um2 in the kit's Magic technology file), and a trial copy with met4 plates of only 3 x 3 um, extracted with ``signoff extract``, gave 16.2 fF between the plates. The capacitance on the extracted netlist is therefore about 5 percent above that of the devices, and you should expect the silicon value to lie between the two.

Layout check
------------

``python3 -m tiara.checks.layout FILE.gds ...`` checks that every device of a layout sits in its own ring and that every matched row ends in shorted dummies. It reads the GDS with KLayout, flattens it in memory and extracts the nets from poly and diffusion up to met3. A device is one polygon of poly over diffusion. An nfet must lie inside a closed p-tap ring and a pfet inside a closed n-tap ring in n-well, where closed means that the merged tap has a hole holding the whole gate. A gap of one grid step opens a ring.

A row is the set of gates with the same bottom and top edge inside one ring. It is matched when its devices, leaving out dummies, are not all one transistor, as in a pair or a mirror row. A dummy has its gate, both diffusion sides and its ring on one net. Each matched row must start and end with one.

.. list-table:: Results
   :header-rows: 1

   * - Exit
     - Meaning
     - Printed
   * - 0
     - every file is clean
     - ``layout check clean:`` with the counts of devices, rings and matched rows
   * - 1
     - a problem was found
     - one line for each problem, with ``guard ring missing`` or ``dummy missing`` and the place in um
   * - 2
     - a file cannot be checked
     - ``cannot check:`` and the reason, for a missing, empty, garbled or truncated file, no or several top cells, no shapes, or no device

The check covers transistor cells. A capacitor or resistor cell such as mim_1p or res_200k has no gate, so the check exits 2 with ``holds no device`` and does not judge its dummies or ring. Those cells rely on LVS, which finds the dummy resistors shorted and the body terminal tied to B.

Two faults of ``signoff/primitives.toml`` plant a problem in a built copy of pair_n and expect the check to name it. ``tests/faults/remove_guard.py`` deletes every tap shape, and ``tests/faults/remove_dummy.py`` deletes the poly of one end dummy (the left one, or the right one with ``--end right``).

Kit facts
---------

``tiara/kit.py`` reads every layer number, rule and size floor from the kit's own files under ``$PDK_ROOT``, and fails with ``KitError`` when a file, a layer or a rule is missing or cannot be parsed. The limits of the passive units come from the defaults of the kit's Magic device generator, and the resistor's contact slot from the slot rule of Magic's GDS output style. The file of each number is given at the top of that module, and each rule is named there by the tag that the kit's decks give it (for example ``licon.11``).

Benches
-------

The pair, mirror and passive cells are measured by three ngspice testbenches in ``benches/``. A fourth, the ``vth_shift`` command bench on fet_n and fet_p, is described on the Threshold-shift method page. Each deck instantiates its cells by name and prints its figures as ``name = number``. Signoff supplies the models, the seed, the cell netlists and the corner's ``{vdd}`` and ``{vcm}``, so the decks include none of them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Prints
     - Unit
   * - ``pair``
     - ``benches/pair.sp``
     - ``offset_n``, ``offset_p``
     - mV
   * - ``mirror``
     - ``benches/mirror.sp``
     - ``ratio_n``, ``ratio_p``
     - none
   * - ``passive``
     - ``benches/passive.sp``
     - ``capacitance``, ``resistance``
     - pF, kohm

In the pair bench, each pair is fed from its own 1 uA tail, to ground for pair_n and from ``{vdd}`` for pair_p. The drains of pair_n are held at ``{vdd}`` and those of pair_p at ground, each drain by its own voltage source. One differential source drives the gates of both pairs to ``{vcm}`` plus and minus half its value. It is swept from -60 mV to 60 mV in steps of 0.1 mV, and the offset is the value at which the two drain currents are equal. The offset is therefore V(G1) minus V(G2) at balance, and a 5 mV source that raises the G1 pin reads as -5 mV. A sample whose balance lies outside the sweep makes the measure fail, which voids the run instead of printing a wrong offset.

In the mirror bench, 1 uA flows into IN of mirror_n from ``{vdd}`` and out of IN of mirror_p to ground. A unity-gain controlled source holds OUT1 at V(IN), and the ratio is the output current over 1 uA. The mirror rows are run without mismatch, and the extracted unit fingers are identical, so the ratio reads 4 at every corner. Note that these rows therefore check the finger count and the wiring of the mirror, not its matching.

In the passive bench, an AC source of 1 V drives TOP of mim_1p and a zero-volt source holds BOT at ground, with B grounded. The capacitance is the magnitude of the current through the BOT source at 100 kHz over 2 pi f, so capacitance from either plate to the substrate is not counted. res_200k is fed with 1 uA into P, with M and B at ground, and the resistance is V(P) - V(M) over 1 uA.

While you work on a bench, you can run it alone, for example ``signoff sim signoff/primitives.toml pair --corner tt_room --samples 40``. ``tests/test_benches.py`` compares the pair's sigma from a 40-sample schematic run with the Pelgrom value of the kit's threshold mismatch, and checks the sign of the offset and the direction of the mirror ratio on edited copies of the decks. It also compares the passive figures at tt_room with hand values from the kit's model: 2 fF/um2 over (11 + 0.15 um)2 for each MiM unit, and the head and squares formula of the resistor section. A further edited deck checks that 100 fF across the plates adds 0.1 pF and that 100 fF from TOP to ground adds nothing.

.. list-table:: Figures of the benches
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Sigma
     - Where
   * - pair_offset_n
     - -8 to 8 mV
     - -6.39 to 5.04 mV
     - 1.91 mV
     - tt_room, mean plus and minus 3 sigma of 40 samples
   * - pair_offset_p
     - -15 to 15 mV
     - -9.80 to 10.37 mV
     - 3.36 mV
     - tt_room, mean plus and minus 3 sigma of 40 samples
   * - mirror_ratio_n
     - 3.92 to 4.08
     - 4.0000
     - 
     - tt_room, ss_cold and ff_hot
   * - mirror_ratio_p
     - 3.92 to 4.08
     - 4.0000
     - 
     - tt_room, ss_cold and ff_hot

These are the figures of ``signoff run signoff/primitives.toml -j 2`` on the extracted netlists at commit a5ae6ff. All four rows passed. The run ended ``SIGNOFF OPEN``, because the threshold-shift, MiM and resistance rows were still pending. The kit's threshold mismatch alone gives sigma = sqrt(2) A / sqrt(W L) for a pair, with A = 5.456 mV um for the nfet and 10.89 mV um for the pfet and W L = 16 um2 for one side. That is 1.93 mV for pair_n and 3.85 mV for pair_p, so the 40 extracted samples read 0.99 and 0.87 of it.

.. list-table:: Figures of the passive bench
   :header-rows: 1

   * - Row
     - Limit
     - tt_room
     - ss_cold
     - ff_hot
     - Hand value
   * - mim_capacitance
     - 0.95 to 1.10 pF
     - 1.0415 pF
     - 1.0415 pF
     - 1.0415 pF
     - 0.9946 pF for the devices
   * - resistance
     - 194 to 206 kohm, tt_room only
     - 200.015 kohm
     - 
     - 
     - 200.015 kohm
   * - resistance_corners
     - printed, no limit
     - 200.015 kohm
     - 188.244 kohm
     - 219.181 kohm
     - 

These are the figures of ``signoff run signoff/primitives.toml -j 2`` on the extracted netlists at commit 5390af2, where both rows passed. The corners of the specification set no resistor or capacitor corner, so the kit's nominal res and cap values apply at all three, and the MiM has no temperature coefficient. The resistance spreads from 0.941 to 1.096 of its tt_room value, through the poly width of the fet corners and the body's temperature coefficient. That is why the resistance row judges the drawn value at tt_room only (design review, finding 7). The schematic netlist gives 0.9946 pF, which equals the hand value, and the extracted one adds the 47 fF of wiring between the plates described in the MiM section.
