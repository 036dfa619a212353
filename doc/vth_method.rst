Threshold-shift method
======================

Total ionizing dose is studied as a grid of threshold shifts. The shifts are applied in the testbench, never by editing the kit's files. Each fet gate is moved onto a node of its own behind a voltage source, so that the device sees its gate voltage minus (nfet) or plus (pfet) the shift. A series source in the gate moves the threshold and nothing else, since it changes neither the mobility nor any other model parameter.

The ``vth_shift`` bench proves the method on the extracted fet_n and fet_p before the op-amp's ``tid`` bench relies on it. It compares the gate-series source with a delvto shift that is added to the kit's own delvto, at equal drain current.

Sign table
----------

The grid gives an nfet shift dVn (from -100 to +50 mV) and a pfet threshold magnitude increase dVp (from 0 to +100 mV).

.. list-table::
   :header-rows: 1

   * - Device
     - Source value
     - The gate sees
     - Equal delvto change
     - Threshold magnitude
   * - nfet
     - dVn
     - Vg - dVn
     - + dVn, added to the kit's value
     - rises by dVn
   * - pfet
     - dVp
     - Vg + dVp
     - - dVp, added to the kit's value
     - rises by dVp

The kit's transistor subcircuits already set delvto on their inner BSIM4 device, and that value holds the process corner and the mismatch sample. A delvto shift must therefore be added to it. At ss_cold the kit puts +22.66 mV on each fet_n finger and -95.70 mV on each fet_p finger (2.5 x 1 um).

Netlist reader
--------------

``tiara.netlist.reader`` reads a SPICE netlist, such as the one that Magic extracts, and inserts the sources. You use it as follows::

    from tiara.netlist import reader

    netlist = reader.Netlist(text, "cells.spice")
    fets = reader.list_fets(netlist, "fet_n", "xdut", ("d", "g", "0", "0"))
    shifted = reader.Netlist(reader.shift_gates(netlist, "_tid"), "shifted")
    sources = reader.list_sources(shifted, "fet_n_tid", "xdut", ("d", "g", "0", "0"))

``shift_gates`` writes every subcircuit again, renamed with the suffix. The gate of fet ``X0`` moves to node ``G__tid_X0``, and the source ``Vtid_X0`` sits between that node and the old gate, with its terminals in the order that gives the sense of the table. Each source starts at 0 V, so the bench sets it with ``alter``.

``list_fets`` and ``list_sources`` flatten the cell under an instance name and give each device the name that ngspice uses, for example ``m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt`` for the inner BSIM4 device and ``v.xdut.vtid_x0`` for the source. Hierarchical netlists are flattened through every level, and a gate that is a port takes the name of the net it is connected to.

The reader raises ``ReaderError`` for a cell with no fet, for a device that is neither a kit device nor a subcircuit of the netlist (a controlled source, an M card, an unknown model), and for a line it cannot read (a stray word, a fet without four nodes, an unclosed or misnamed subcircuit, a dot card such as ``.include``, a subcircuit loop).

The vth_shift bench
-------------------

``vth_shift`` is a command bench of ``signoff/primitives.toml`` with cell = fet_n and fet_p. Signoff runs ``python3 -m tiara.benches.vth_shift`` once at each corner. You can run it alone with::

    signoff sim signoff/primitives.toml vth_shift --corner ss_cold

The deck is rendered from ``benches/vth_shift.sp.j2``. It holds two copies of each cell on one gate source, the extracted cell for the delvto shift and the shifted cell for the gate-series source, with each drain held 0.6 V from the source by its own ammeter. A first ngspice run reads the kit's delvto, the threshold and the model card of every finger. A second run sets each shift, reads every value back at the operating point, and sweeps the gate from -0.4 to 1.2 V in 0.5 mV steps.

For each shift, the gate voltage (the source-gate voltage for the pfet) at which each copy draws the same current is found at 61 currents from 10 nA to 10 uA, by interpolation in log current. The bench prints the difference of largest magnitude, delvto copy minus source copy, in mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Shifts
     - Row
   * - error_n
     - dVn = -100 mV and +50 mV, no mobility correction
     - vth_shift_error_n, within 2 mV
   * - error_p
     - dVp = +100 mV, delvto with the mobility correction below
     - vth_shift_error_p, within 2 mV

A positive difference means that the delvto copy needs more gate voltage for the same current. The run folder keeps ``vth_shift.json``, which holds the kit values, every read-back and the difference at each current, and it also holds the pfet case without correction.

Failure checks
~~~~~~~~~~~~~~

ngspice exits 0 after an ``alter`` that names no device, a failed operating point and a failed measure, so the bench does its own checks. It exits 1 with the reason on stderr, and prints no figure, when any of these holds.

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - source count
     - a cell has no inserted source, or not exactly one for each fet of the original netlist
   * - source read-back
     - a source's dc value, or the gate shift V(new gate) - V(gate) at the operating point, is more than 1 mV from the programmed value with the sense of the sign table
   * - delvto read-back
     - a finger's delvto is more than 1 mV from the kit's value plus the change of the sign table, its mulu0 differs from the one set, or its threshold has not moved by the shift
   * - ngspice log
     - a line holds an error, an aborted analysis, a failed step or measure, a singular matrix, a missing vector or device, or the control section did not finish
   * - sweep
     - the data file is missing or garbled, the sweep does not span 10 nA to 10 uA, or the current does not rise steadily with the gate voltage
   * - set-up
     - an environment variable or file of signoff is missing, or ngspice ran without the kit's compatibility mode (``ngbehavior=hsa``), which changes the model bin that a device falls in

``tests/test_vth_shift.py`` applies two deliberate-bug patches to a copy of the reader and expects the command to fail. ``tests/faults/tid_dropped_prefix.patch`` drops the top instance from the source names, and the run stops at ngspice's "no such device". ``tests/faults/tid_pfet_sign.patch`` writes the pfet sources with the nfet sense, and the run stops because the pfet gate shift reads -0.1 V against +0.1 V.

Mobility correction for the pfet
--------------------------------

The kit's BSIM4 cards use mobMod = 0, whose mobility denominator holds Vgsteff + 2 Vth. The fitted ua of pfet_01v8_lvt is negative (-3.21e-9 m/V in the bin of fet_p), so a delvto that raises the threshold magnitude by 100 mV also raises the pfet mobility by 13 to 14 percent. Without a correction, the delvto copy at tt_room then needs 6.0 mV less gate voltage than the source copy at 10 nA and 11.1 mV less at 10 uA, far outside 2 mV.

The bench corrects the mobility with the instance parameter mulu0, which multiplies u0. The factor is the ratio of the mobMod 0 denominators at the shifted and at the kit threshold, with Vgsteff = 0 and Vbs = 0::

    mulu0 = D(Vth + dVp) / D(Vth),  D(V) = 1 + (2V / toxe) (ua + ub 2V / toxe) + ud term

Here Vth is the threshold that ngspice reports for the finger at the kit's delvto, and ua, ub and ud are taken from the card that ngspice selected, binned with the drawn L and W and moved to the corner's temperature by ua1, ub1 and ud1. The correction is exact in weak inversion, where the drain current is proportional to the mobility, and it is computed from the model card alone, not fitted to the source copy. The bench refuses a card with another mobMod or tempMod, or a bin that does not hold the finger.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Correction
     - error_p, tt_room
     - error_p, ss_cold
     - error_p, ff_hot
   * - none
     - mulu0 = 1
     - -11.050 mV
     - -8.823 mV
     - -12.203 mV
   * - 1
     - mulu0 from the mobMod 0 denominators in weak inversion (0.8744, 0.8767 and 0.8872)
     - +0.586 mV
     - +0.833 mV
     - -0.211 mV

Both lines come from the run named under Figures, in which the bench measures the pfet a second time without the correction and keeps that case in ``vth_shift.json``. The first attempt met the row at every corner, so no further attempt was made. The residual grows toward 10 uA, where Vgsteff is no longer 0. At 10 nA it is at most 0.2 mV at every corner.

Figures
-------

These are the figures of ``signoff run signoff/primitives.toml -j 2`` at commit a1eb966, which ended ``SIGNOFF PASS``. The nfet and pfet columns give the largest difference for each shift.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet -100 mV
     - nfet +50 mV
     - error_n
     - pfet +100 mV
     - error_p
   * - tt_room
     - +1.014 mV
     - -0.233 mV
     - 1.0139 mV
     - +0.586 mV
     - 0.5863 mV
   * - ss_cold
     - +1.168 mV
     - -0.232 mV
     - 1.1681 mV
     - +0.833 mV
     - 0.8326 mV
   * - ff_hot
     - +0.298 mV
     - +0.075 mV
     - 0.2981 mV
     - -0.211 mV
     - -0.2110 mV

Both rows are met at the three corners. The nfet card's ua is also negative (-1.12e-9 m/V), but smaller, so a delvto of -100 mV lowers the nfet mobility by only about 2 percent (the same denominator ratio gives 0.978 at tt_room). At ss_cold the difference at -100 mV grows from 0.8 mV at 10 nA to 1.2 mV at 10 uA, and the nfet row needs no correction.

``tests/test_vth_shift.py`` checks at ss_cold that the kit's delvto of each finger is not zero and equals the hand value of the kit's expression (0.019 V times the length, width and area factors for the nfet, and -0.09 V times those of the pfet), and that each shifted delvto equals that value plus the shift. It also checks that the gate shifts read back with the sense of the sign table, and that the corrected pfet agrees within 0.3 mV at 10 nA, where the correction is exact.
