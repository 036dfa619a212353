Corner crossings of opamp_nmos
==============================

The locked corners hold the supply at 1.2 V and the passives at their typical values. The specification's supply range is 1.08 to 1.32 V, and the kit's resistors and capacitors move on their own, so the op-amp is also run at the crossings of the plan's table (the Flow and repository section of the architecture), with ``res`` and ``cap`` set on each corner. The crossings are not signed off. ``make crossings`` runs them through ``signoff sim`` and never in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Res and cap
   * - slow and cold
     - ss, sf, fs
     - -40 C
     - 1.08 V
     - high
   * - slow and hot at low supply
     - ss, sf, fs, tt
     - 125 C
     - 1.08 V
     - high
   * - fast and hot at low supply
     - ff
     - 125 C
     - 1.08 V
     - low
   * - passives against transistors
     - ss with low, ff with high
     - 27 C
     - 1.2 V
     - low or high
   * - high supply
     - every process
     - -40, 27 and 125 C
     - 1.32 V
     - nominal, then low

Running the crossings
---------------------

``make crossings`` (``make crossings JOBS=N`` for fewer cores) does four things in turn:

1. writes ``signoff/crossings/opamp_nmos.toml`` from ``tiara.sizing.corners.crossings``, with the load and common mode of the locked corners. The file includes the locked limits, so the fifteen locked corners and their rows come with it;
2. runs the ac testbench at all 55 corners and the start-up testbench (below) at the slow and cold crossings and at ss_cold;
3. writes ``doc/crossings_table.rst`` with ``python -m tiara.views.crossings table``, which judges each crossing against the locked rows of supply current, DC gain, unity-gain frequency and phase margin;
4. places the design again with the simulated GB and totals fed back (``python -m tiara.sizing opamp_nmos --crossings``) and writes ``doc/crossings_placement.txt``, also when no total gives a design point.

``make crossings BLOCK=opamp_pmos`` does the same for the PMOS-input dual. It writes ``signoff/crossings/opamp_pmos.toml``, whose ac and start-up testbenches are the dual's copies in ``benches/opamp_pmos/``, and it writes ``doc/opamp_pmos_crossings_table.rst`` and ``doc/opamp_pmos_crossings_placement.txt``.

While any crossing or start-up run misses, make stops with an error after both files are written. A missing or unreadable value at any crossing stops it before the placement. On 2 cores the whole target, ``make tables`` included, took 1 min 40 s on a clean clone at commit e6764a4, and wrote both files with the same figures as the run below.

Results
-------

The table is from ``make crossings`` at commit 1f3dae2, on the schematic ``cells/opamp_nmos.spice`` as the layout-aware sizing left it (7.436 uA at tt_room, 12 Iref in the second stage).

.. include:: crossings_table.rst

Six crossings hold every row: the three slow and cold ones, ff at 125 C and 1.08 V with low passives (with 56.1 deg of phase margin against 55 deg), ff at 27 C with high passives, and fs at -40 C and 1.32 V with nominal passives. These are proposed for the locked corners. They are not added, because the corners are part of the locked specification. Before the layout-aware sizing (commit e305d8f, 7.071 uA at tt_room) ten held; the four at 1.32 V that no longer hold are over 8 uA because the design total rose to 7.436 uA.

The thirty-four misses fall into three groups. Each is listed, with its figures, in ``signoff/pending`` under ``crossings:opamp_nmos``.

.. list-table::
   :header-rows: 1

   * - Crossings
     - Figure
     - Row
     - Cause
   * - ss, sf, fs and tt at 125 C, 1.08 V, high passives
     - GB 0.790 to 0.929 MHz, and DC gain 59.03 dB at fs
     - 1 MHz, 60 dB
     - In weak inversion gm1 is Id / (n UT), so GB falls with temperature at a nearly constant current, and the low supply with high resistance sets the least current (ratio 0.76 to 0.82). Cc is high too.
   * - ss at 27 C, 1.2 V, low passives
     - 8.644 uA
     - 8 uA
     - Iref = (VDD - VGS8) / Rref rises as Rref falls
   * - 1.32 V, nominal passives (14 of 15) and low passives (15 of 15)
     - 8.190 to 8.944 uA, and 9.208 to 10.380 uA
     - 8 uA
     - Iref also follows VDD, so the ratio to tt_room reaches 1.203 with nominal and 1.396 with low resistance

None of these can be mended by the total alone. Raising the total to lift GB at the hot 1.08 V crossings takes the 1.32 V crossings further over 8 uA. The sizing command finds no total from 5 to 8 uA that meets 1 MHz at every crossing while it keeps p2/GB of 1.2 at the locked corners, so T_min is set on the locked corners alone (the NMOS-input op-amp page, Design point). At 1.32 V with low resistance a ratio of 1.396 allows a tt_room total of at most 8 / 1.396 = 5.73 uA, well under the T_min of 7.360 uA. The plan's Supply and resistor window section names the way past the supply term, a bias that does not follow VDD, which the plan leaves for after release 0.4. No such attempt has been simulated for this page.

Start-up
~~~~~~~~

The start-up testbench (``benches/startup.sp``) starts every node of the follower at 0 V (``uic``), ramps the supply from 0 V to vdd in 10 us with the input held at vcm, and prints startup_error, the output at 200 us against vcm in percent of vcm. The project's row in the crossing configuration holds it within 0.1 percent. The second column of the start-up table gives the same error at the operating point at full supply, which is the systematic offset alone. At every start-up corner the output at 200 us is within 0.0001 percent of vcm of its operating point, and it does not move from 100 to 200 us (startup_drift reads 0 mV), so the circuit does not stick at a rail. ``tests/test_tran_bench.py`` runs the deck on a kit-free follower with a known input offset of +0.3 and -0.9 mV and reads +0.0500 and -0.1500 percent, as by hand.

Design point with the crossings fed back
----------------------------------------

``python -m tiara.sizing opamp_nmos --crossings`` sets the model against the crossing run at the committed sizes. At each of the 55 corners it takes the ratio of the simulated GB to the predicted one on the schematic (0.945 to 0.979, since the model reads GB 2 to 6 percent high) and sizes again, with the parasitic budget of ``make parts``, with the model's GB scaled by that ratio, which gives T_min. It then takes T_max from the simulated totals' ratios to tt_room by the rule of the Supply and resistor window section, leaving out each crossing whose ratio already takes T_min over 8 uA. The scaling assumes that the model's GB error at a corner stays the same over the totals that the sizing scans, which are within 5 to 8 uA, and that the budget does not change it.

.. literalinclude:: crossings_placement.txt

On the model with the budget the design point is 7.436 uA, between T_min of 7.360 uA and T_max of 7.512 uA. With the simulated GB fed back there is none: Cc must come down further for fs_hot to reach 1.1 MHz, and at 12 Iref p2/GB at ff_cold reads 1.178 at 7.5 uA and 1.187 at 7.6 uA before the total at sf_hot passes 8 uA at 7.7 uA; at 10 and 11 Iref it is further off. At commit e305d8f, before the budget, the fed-back design point was 7.306 uA. The miss stays listed under ``sizing:opamp_nmos``.
