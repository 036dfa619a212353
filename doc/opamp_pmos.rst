PMOS-input dual
===============

opamp_pmos is the PMOS-input dual of the NMOS-input op-amp, with the same ports, load and rows. A pfet_01v8_lvt pair (M1, M2) with its n-well on VDD drives an nfet_01v8_lvt mirror (M3, M4), an nfet common-source stage (M6) drives the output, and Cc in series with Rz closes the Miller loop between the first-stage output OUT1 and OUT. The tail M5 and the output source M7 are pfets that hang from VDD. The block biases itself and has no bias pin and no power-down.

The schematic is ``cells/opamp_pmos.spice``, written by ``tiara.sizing.schematic`` from the sizes in ``cells/opamp_pmos.toml``, one kit instance a finger as the generators draw them. ``make build`` draws the layout ``build/gds/opamp_pmos.gds`` from the same sizes (see Layout) and writes its extracted netlist ``build/extracted/opamp_pmos.spice``. You instantiate either as any subcircuit::

    .include cells/opamp_pmos.spice
    xamp vdd 0 inp inn out opamp_pmos

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V, and the well of the input pair
   * - VSS
     - supply
     - 0 V, the only net that taps the substrate
   * - INP
     - input
     - non-inverting input, the gate of M2
   * - INN
     - input
     - inverting input, the gate of M1
   * - OUT
     - output
     - drives 5 pF to ground

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Model
     - Size (um)
     - Drawn as
   * - M1, M2
     - input pair, well on VDD
     - pfet_01v8_lvt
     - 384/0.7 each
     - ``pair`` p, 48 fingers of 8/0.7 per side
   * - M3, M4
     - load mirror
     - nfet_01v8_lvt
     - 20/4 each
     - ``mirror`` n 1:1, a unit of two 10/4 fingers
   * - M6
     - second stage
     - nfet_01v8_lvt
     - 128/1
     - ``fet`` n, 16 fingers of 8/1
   * - M8, M9
     - diode on Rref, copy of Iref
     - nfet_01v8_lvt
     - 8/4 each
     - ``mirror`` n 1:1, units of two 4/4 fingers
   * - M10, M5, M7
     - source diode, tail, second-stage source
     - pfet_01v8_lvt
     - 8/4, 24/4, 104/4
     - ``mirror`` p 1:3:13 in two rows, units of two 4/4 fingers
   * - Cc
     - Miller capacitor
     - cap_mim_m3_1
     - 1.474 pF by the kit's model, 1.548 pF with the plate term
     - ``mim``, 9 units of 8.9 x 8.9
   * - Rz
     - nulling resistor
     - res_high_po_0p35
     - 31.0 kohm
     - ``resistor``, 4 units of 6.825
   * - Rref
     - bias reference
     - res_high_po_0p35
     - 1.958 Mohm
     - ``resistor``, 40 units of 48.24

Values of Cc, Rz and Rref are at tt and 27 C. The sizes come from ``python -m tiara.sizing opamp_pmos`` at commit 95310d3, on the tables of ``make tables`` and the parts of ``make parts BLOCK=opamp_pmos`` at that commit.

Bias reference
--------------

Rref feeds the nfet diode M8 from VDD, as in the NMOS-input op-amp, and M9 copies that current into the pfet diode M10. The tail M5 (3 units) and the output source M7 (13 units) mirror M10. The exact complement, a pfet diode fed through Rref to VSS, would put the kit's much wider spread of the pfet_01v8_lvt threshold into Iref, so the 8 uA row at the hot corners and the 1 MHz row at the cold ones could not both hold. The extra branch costs one Iref. In the signoff run at commit 95310d3 the tail current reads 0.942 uA (sf_cold) to 1.324 uA (fs_hot).

Input window
------------

The pair's source sits at vcm plus VSG1, so the tail has VDD - vcm - VSG1 across it, and the pair's drains sit one VGS3 above VSS. Two floors bound VSG1 from both sides, each 4 UT (80 mV at -40 C, 137 mV at 125 C).

.. list-table::
   :header-rows: 1

   * - Floor
     - Expression
     - Least where
   * - VSD5, across the tail
     - VDD - vcm - VSG1
     - the pfet slowest (sf_cold, ss_cold) with the grid's pfet shift of +100 mV
   * - VSD1, across the pair
     - vcm + VSG1 - VGS3
     - the pfet fastest and the nfet slowest (fs_hot) with the grid's nfet shift of +50 mV

The sizing measures every node voltage from the pair's rail, so VSD5, VSD1, VGS3 and VGS6 of the dual take the places of VDS5, VDS1, VSG3 and VSG6 of the NMOS-input op-amp. The input common-mode range follows VDD, so at 1.08 V the tail has about 120 mV less than at 1.2 V, and the dual stops at the slow cold crossings below.

At the design point the window holds at every locked corner without a shift (VSD5 is least at sf_cold, 77 mV), but not on the threshold-shift grid. With the pfet shifted by +100 mV and the nfet by -100 mV, VSD5 falls to 21 mV at sf_cold and 49 mV at ss_cold, under the 80 mV floor, and the tail source leaves saturation. ngspice reads 20.8 mV at that point of sf_cold against the sizing's 21.2 mV (``tests/test_dual_sizing.py``). No pair in the search holds the gain margin and that floor, so the sizing exits 1 and the miss is listed under ``sizing:opamp_pmos`` in ``signoff/pending``. The grid rows still hold there, because the tail keeps 42 percent of its current (Threshold-shift grid below).

Sizing
------

The dual is sized by the NMOS-input op-amp's code with the polarity as a parameter (``Polarity`` in ``tiara.sizing.sizes``). Each role reads the gm/Id tables of its own device type. The tables hold single fingers of every role of both op-amps, with the gate swept from -0.3 to 1.2 V, the drain from 5 mV to 1.2 V and the bulk from 0 to 0.8 V, because the dual's wide pair carries its current at fs_hot with its gate nearly at its source (VSG2 of 3.5 mV at the design point, and less on the grid and at the crossings) and its bulk 0.6 V above its source, and because the tail has only tens of millivolts at sf_cold on the grid. You run it with::

    make sizing BLOCK=opamp_pmos

The search covers the pair's length (0.35, 0.5, 0.7, 1, 1.5, 2 and 3 um), 24 to 48 fingers of 8 um a side, the load's width (20 and 40 um) and length (1, 2 and 4 um), 8 to 16 fingers of M6 and 10 to 13 Iref in the second stage. Because a shorter pair frees the tail but loses intrinsic gain, a window that holds the 61 dB gain margin at every locked corner is ranked before any window with more headroom. The window's 168 choices are ranked once, at 6.0 uA, and held for every total of the scan. The chosen pair, 48 fingers of 8/0.7 a side, is at the wide end of the search, which is bounded there by the instances that every grid point of the layout will simulate (Design review, finding 32).

The T_min search leaves out a crossing whose GB does not follow the total: with every size held but Rref, it sets the tt_room total to 6.0 and 7.5 uA, and a crossing whose GB rises by less than half the relative rise of its own total, or that has no operating point, does not bound T_min. At commit 95310d3 it leaves out sf_cold_1v08_high, where GB goes from 0.264 to 0.288 MHz while the crossing's total goes from 3.653 to 4.543 uA (slope 0.40). No total meets every check, so the design is the scan's total of largest least margin among those that hold the design margins and 8 uA, 7.400 uA at tt_room with 13 Iref in the second stage.

.. list-table:: Predicted figures at the locked corners (``python -m tiara.sizing opamp_pmos`` at commit 95310d3; VSD1 and VSD5 at their worst grid point)
   :header-rows: 1

   * - Corner
     - Total (uA)
     - GB (MHz)
     - PM (deg)
     - Gain (dB)
     - VSD1 (mV)
     - VSD5 (mV)
     - Floor (mV)
   * - tt_cold
     - 6.908
     - 1.383
     - 65.0
     - 64.9
     - 515
     - 112
     - 80
   * - tt_room
     - 7.400
     - 1.325
     - 63.6
     - 64.9
     - 446
     - 228
     - 103
   * - tt_hot
     - 7.799
     - 1.139
     - 61.2
     - 63.7
     - 345
     - 396
     - 137
   * - ss_cold
     - 6.708
     - 1.293
     - 63.8
     - 65.5
     - 569
     - 49
     - 80
   * - ss_room
     - 7.284
     - 1.311
     - 62.2
     - 65.4
     - 500
     - 157
     - 103
   * - ss_hot
     - 7.710
     - 1.104
     - 60.6
     - 64.3
     - 399
     - 323
     - 137
   * - ff_cold
     - 7.048
     - 1.439
     - 66.0
     - 64.3
     - 462
     - 181
     - 80
   * - ff_room
     - 7.497
     - 1.361
     - 64.5
     - 64.4
     - 392
     - 300
     - 103
   * - ff_hot
     - 7.929
     - 1.169
     - 62.2
     - 63.0
     - 291
     - 469
     - 137
   * - sf_cold
     - 6.783
     - 1.250
     - 63.9
     - 66.0
     - 660
     - 21
     - 80
   * - sf_room
     - 7.443
     - 1.320
     - 63.3
     - 65.8
     - 590
     - 115
     - 103
   * - sf_hot
     - 7.861
     - 1.145
     - 61.0
     - 64.5
     - 489
     - 280
     - 137
   * - fs_cold
     - 6.884
     - 1.347
     - 66.1
     - 63.5
     - 368
     - 229
     - 80
   * - fs_room
     - 7.344
     - 1.315
     - 64.0
     - 63.6
     - 298
     - 349
     - 103
   * - fs_hot
     - 7.900
     - 1.138
     - 62.3
     - 61.5
     - 197
     - 517
     - 137

The worst VSD1 is at the nfet shift of +50 mV with no pfet shift at every corner, and the worst VSD5 at -100 and +100 mV. GB, phase margin and gain in this table carry the parasitic budget of the dual's primitives, drawn at these sizes and extracted with ``signoff extract``, with the same routing allowances as the NMOS-input op-amp and 20 fF on PBIAS. With the tail ratio doubled the total reads 7.520 (sf_cold) to 9.254 uA (ff_hot), over 8 uA at twelve corners.

At the crossings the model gives GB of 0.332 (sf_cold) to 0.900 MHz (fs_cold) at every 1.08 V crossing with high passives, under the 1 MHz row, and totals over 8 uA at every crossing at 1.32 V (8.078 to 9.102 uA, and 9.369 to 10.503 uA with low resistance) and at ss_room_low (8.433 uA). Iref follows the supply, so the 1.32 V crossings wait for a reference without the supply term, as for the NMOS-input op-amp. The simulated crossings are under Corner crossings below.

Figures on the schematic
------------------------

Before the layout existed, ``signoff run signoff/opamp_pmos.toml`` ran the ac, bias, offset, tid and tran testbenches on the schematic at the fifteen locked corners (the offset on 40 fixed-seed mismatch samples at tt_room). This section gives those figures. Now that the configuration names the layout, the same run judges every row on the extracted netlist (Results on the extracted layout, under Layout). The decks are the NMOS-input op-amp's with the cell renamed, written by ``make decks`` into ``benches/opamp_pmos/``. The bias and tid testbenches are the NMOS-input op-amp's commands with the cell's name as their argument, and they find the dual's devices by their nets (M5 with its gate on PBIAS and its channel between TAIL and VDD, for example). The run ends ``SIGNOFF OPEN`` at commit 209011a, because every row stands under its pending row until the layout exists. The rows it shares with the run at commit 95310d3 read the same to the printed digits.

.. list-table:: Rows on the schematic (``signoff run signoff/opamp_pmos.toml`` at commit 209011a)
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
     - State
   * - supply_current (uA)
     - at most 8
     - 6.719
     - 7.903
     - ff_hot
     - met
   * - dc_gain (dB)
     - at least 60
     - 61.80
     - 66.01
     - fs_hot
     - met
   * - unity_gain_freq (MHz)
     - at least 1
     - 1.150
     - 1.460
     - ss_hot
     - met
   * - phase_margin (deg)
     - at least 55
     - 61.76
     - 67.39
     - ss_hot
     - met
   * - input_offset (mV)
     - -8 to 8
     - -4.006
     - 4.224
     - tt_room, mean and three sigma
     - met
   * - tail_current (uA)
     - 0.79 to 1.53
     - 0.942
     - 1.324
     - sf_cold
     - met
   * - tid_unity_gain_freq (MHz)
     - at least 0.5
     - 0.561
     - 1.295
     - sf_cold, nfet +50 mV, pfet +100 mV
     - met
   * - tid_dc_gain (dB)
     - at least 50
     - 60.39
     - 65.75
     - fs_hot, nfet +50 mV, no pfet shift
     - met
   * - tid_grid_points
     - 35
     - 35
     - 35
     - every corner
     - met
   * - psrr (dB, stretch)
     - at least 50
     - 48.73
     - 83.08
     - sf_cold
     - missed
   * - input_noise (nV/rtHz, stretch)
     - at most 100
     - 53.85
     - 84.43
     - ss_hot
     - met
   * - thd (%, stretch)
     - at most 1
     - 0.0033
     - 0.0146
     - fs_hot
     - met
   * - thd_follower (%, stretch)
     - at most 1
     - 0.031
     - 14.20
     - sf_cold
     - missed at 5 corners
   * - slew_rate (V/us, stretch)
     - none
     - 0.432
     - 0.657
     - sf_cold
     - measured
   * - settling_time (us, stretch)
     - none
     - 1.22
     - 7.93
     - sf_cold
     - measured

The tail_current window is the tail current that the sizing predicts at the locked corners (0.939 to 1.329 uA), widened by 15 percent, so a doubled tail ratio leaves it at every corner. For the tid rows the least value over the grid at each corner is judged, and the table gives the least of those. For slew_rate and settling_time the least slew rate and the longest settling time are given.

The supply rejection misses its stretch row at sf_cold only, where M5 has 77 mV across it at the design point. M5 hangs from VDD, and near the edge of saturation its current follows the supply. The same corner run at lower common mode, which leaves M5 more voltage, shows it (``signoff sim signoff/opamp_pmos.toml ac --schematic --corner sf_cold,ss_cold,tt_room --at vcm=0.4,0.5,0.6`` at commit bf54ab1).

.. list-table:: psrr_1k (dB) against the common mode
   :header-rows: 1

   * - Corner
     - vcm = 0.4 V
     - vcm = 0.5 V
     - vcm = 0.6 V
   * - sf_cold
     - 69.75
     - 62.50
     - 48.73
   * - ss_cold
     - 70.36
     - 66.55
     - 56.59
   * - tt_room
     - 78.08
     - 78.29
     - 76.39

More voltage across M5 at vcm = 0.6 V is the tail floor that the sizing already misses on the grid, so the row stays listed with its figure.

``make simulated`` prints the sizing's prediction (on the schematic, without the budget) against the ac and bias testbenches. At commit 95310d3 the total agrees within 0.33 percent and the tail current within 1.1 percent at every corner, the gain within 0.3 dB, and the phase margin reads 0.5 to 1.3 deg high. GB reads 3.2 to 6.9 percent high, inside the factor of 1.10 that the comparison allows. ``tests/test_dual_sizing.py`` checks the prediction at tt_room against ngspice, device by device, and GB against gm1 / (2 pi Cc) by hand, which the model's GB must lie within 0.80 to 1.05 times of (1.630 MHz by hand, 1.4244 MHz by the model and 1.3695 MHz in ngspice at tt_room). It also types out the second pole from the device capacitances and the two floors of the input window from VSG2 and VGS3.

Threshold-shift grid
--------------------

The tid testbench runs the NMOS-input op-amp's grid on the dual (``python3 -m tiara.benches.tid opamp_pmos``): every nfet threshold moved by -100 to +50 mV and every pfet threshold magnitude by 0 to +100 mV, 25 mV apart, with the loop by double injection at each of the 35 points. It reads gm, VDS and gds on M1, M2, M4, M5, M6 and M7, found by the dual's nets. BSIM4 gives a pfet's VDS from its source, so the vds1 and vds5 columns of the dual are VSD1 and VSD5, read from the pair's rail as the sizing reads them. The pfet tail gives current to TAIL, so its sensors are read with their sign turned. ``make tid BLOCK=opamp_pmos`` runs the grid at every corner and rewrites ``doc/opamp_pmos_tid_table.rst`` (included below), ``doc/opamp_pmos_tid.png`` and ``doc/opamp_pmos_tid_points.csv``, which holds every point of the two worst corners with the columns of the NMOS-input op-amp's page.

.. include:: opamp_pmos_tid_table.rst

.. figure:: opamp_pmos_tid.png
   :width: 100%

   Unity-gain frequency over the grid at sf_cold and DC gain over the grid at fs_hot, the worst point of each outlined (``make tid BLOCK=opamp_pmos``, commit in the table above).

The unity-gain frequency is least at nfet +50 mV with pfet +100 mV at every corner, and least of all at sf_cold, where pfet_01v8_lvt is slowest. A larger pfet threshold raises VSG1, and the pair's source climbs toward VDD, so the tail loses its voltage. The operating data at sf_cold show that GB follows gm1, and gm1 follows the tail current.

.. list-table:: Operating data at sf_cold (``signoff run signoff/opamp_pmos.toml`` at commit 209011a)
   :header-rows: 1

   * - nfet, pfet shift (mV)
     - VSD5 (mV)
     - Tail (uA)
     - gm1 (uS)
     - GB (MHz)
     - gm1 / (2 pi GB) (pF)
     - Gain (dB)
   * - 0, 0
     - 77.3
     - 0.942
     - 13.55
     - 1.259
     - 1.713
     - 66.01
   * - 0, +50
     - 45.6
     - 0.720
     - 10.59
     - 0.985
     - 1.711
     - 66.28
   * - 0, +100
     - 21.4
     - 0.411
     - 6.29
     - 0.589
     - 1.700
     - 66.59
   * - +50, +100
     - 21.7
     - 0.392
     - 6.00
     - 0.561
     - 1.703
     - 66.36

With about one thermal voltage across it (20.1 mV at -40 C), M5 leaves saturation and the tail keeps 42 percent of its current. gm1 / (2 pi GB) stays within 0.7 percent, so the loss of GB is the loss of tail current and not a change of the loop's capacitance. The gain does not fall, because the pair works in weak inversion, where gm1 and the pair's output conductance both scale with its current (gds2 from 365 to 151 nS). The nfet shift of +50 mV lowers Iref, and with it the tail current a further 5 percent. GB keeps 12 percent above the 0.5 MHz row there. At ss_cold the same point reads 0.916 MHz with 51 mV across M5, and every other corner keeps 1.04 MHz or more.

The DC gain is least at nfet +50 mV with no pfet shift at every corner, and least of all at fs_hot (60.39 dB), where the pfet is fastest and the nfet slowest. There VSD1 falls from 244 to 197 mV against the unshifted point, and gds2 rises from 638 to 719 nS while gm1 falls with Iref, so the first stage loses 1.4 dB. That point is the VSD1 side of the input window, which the sizing keeps above its 137 mV floor.

On the extracted layout the Threshold-shift study page ranks the dual as the op-amp more affected by the grid: its least GB, 0.521 MHz at sf_cold with nfet +50 mV and pfet +100 mV, keeps 1.042 of its row, against 1.094 for the NMOS-input op-amp's least gain. The split names a tail-current change there, since the tail current's factor gives -7.62 dB of the -7.05 dB by which GB falls, with VSD5 at 22 mV. Past the grid GB first falls under 0.5 MHz at nfet +100 mV with pfet +100 mV (0.495 MHz), and at pfet +125 mV for every other nfet shift from -200 to +75 mV. At vcm = 0.4 V, which gates nothing, the tail has 150 mV or more at every corner, but the pair has less, and the gain at fs_hot falls under 50 dB at 6 of the 35 points (41.17 dB least, 49.83 dB at the unshifted point) through gds2 as VSD1 falls from 88 to 49 mV (``make study`` at commit 8404c9f).

``tests/test_tid_grid.py`` runs six points of the grid on the dual at sf_cold and compares the unshifted point and the point of least GB with a second deck, in which a test function types a source in series with every gate of the schematic (154 sources, one a finger). Every column agrees within 0.1 percent, 0.01 dB, 0.01 deg and 0.1 mV (``make test`` at commit 209011a). A copy of the schematic with every second finger of the six read devices listed source first reads the same as the copy listed drain first, and a schematic in which the sources of M4 are moved off VSS fails, because the testbench cannot find M4.

Transient testbench
-------------------

The tran testbench (``benches/opamp_pmos/tran.sp``) is the NMOS-input op-amp's, with the follower and the inverting amplifier of unity gain (R1 = R2 = 1 Mohm) at CL = cload. Its four figures are stretch rows.

.. list-table:: Transient figures on the schematic (``signoff run signoff/opamp_pmos.toml`` at commit 209011a)
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Row
   * - thd, inverting (%)
     - 0.0033 (ss_cold)
     - 0.0146 (fs_hot)
     - at most 1, met
   * - thd_follower (%)
     - 0.031 (ss_hot)
     - 14.20 (sf_cold)
     - at most 1, missed at sf_cold, ss_cold (9.17), tt_cold (2.66), sf_room (1.77) and fs_hot (1.63)
   * - slew_rate, slower edge (V/us)
     - 0.432 (sf_cold)
     - 0.657 (fs_hot)
     - no limit
   * - settling_time to 0.1 percent, slower edge (us)
     - 1.22 (ff_cold)
     - 7.93 (sf_cold)
     - no limit

The inverting circuit holds both inputs at vcm, and it meets the distortion row at every corner with 0.0146 percent or less. The follower's input swings from 0.2 to 1.0 V, which the dual's input range does not cover. Its waveforms in the same run show where the output leaves the input. At the cold corners it clips at the top, 129 mV below the input near 1.0 V at sf_cold and 80 mV at ss_cold, because VDD - vin - VSG1 leaves the tail no voltage there. At fs_hot it clips at the bottom, 25 mV near 0.22 V, where the pair runs out of VSD1. The dual has no rail-to-rail input, so thd_follower stays listed with its figures, as it does for the NMOS-input op-amp. The rising step at sf_cold ends at 0.8 V, where the tail has little voltage left. It slews at 0.432 V/us, overshoots by 4 mV and creeps back to the follower's offset at that input (2.8 mV), so it settles to 0.1 percent in 7.93 us, against 1.03 us for the falling step.

Input offset over 500 samples
-----------------------------

``make mc BLOCK=opamp_pmos`` runs the offset testbench on the extracted layout, 500 mismatch samples at each of the fifteen locked corners, and writes the page Input offset of opamp_pmos over 500 mismatch samples (``doc/mc_opamp_pmos.rst``). Every corner holds -8 to 8 mV in the run at commit 6e380be. Sigma is 1.207 to 1.234 mV, and the mean runs from -0.681 mV (ff_hot) to +0.247 mV (ss_cold), lower at the hot corners, so the least margin is 3.690 mV, at ff_hot (-4.310 to +2.949 mV). At tt_room the 500 samples give -3.703 to +3.541 mV, against -3.114 to +3.458 mV from signoff's 40 on the same layout (``signoff run signoff/opamp_pmos.toml`` at commit efc0109).

The run before the layout, at commit 012638b, took the schematic. There sigma was 1.225 to 1.254 mV, the mean -0.742 to +0.187 mV and the least margin 3.574 mV, at ff_hot. The two runs draw their samples in each netlist's own device order, so they are not the same samples: the layout's sigma is 1.4 to 1.6 percent lower and its mean 0.056 to 0.064 mV higher at every corner, within the spread of one set of 500 (about 3 percent of sigma, and 0.054 mV of the mean). The offset without mismatch, from the decks that ``signoff sim signoff/opamp_pmos.toml offset --samples 2`` wrote at commit 6e380be, with and without ``--schematic``, rerun with MC_MM_SWITCH and mismatch_factor set to 0, is -0.088 mV on the schematic and -0.086 mV on the extracted layout at tt_room, -0.688 and -0.686 mV at ff_hot, and +0.240 and +0.241 mV at ss_cold, so the wiring moves the systematic offset by 2 uV at most, and the 500-sample means on the layout lie within 0.01 mV of it.

Corner crossings
----------------

``make crossings BLOCK=opamp_pmos`` runs the dual's ac testbench at the forty crossings of the Corner crossings of opamp_nmos page and its start-up testbench at the slow and cold ones, then places the design again with the simulated GB and totals fed back. It writes ``doc/opamp_pmos_crossings_table.rst`` (below) and ``doc/opamp_pmos_crossings_placement.txt``.

.. include:: opamp_pmos_crossings_table.rst

In the run at commit 012638b two of the forty crossings hold every row on the schematic, ff_hot_1v08_low and ff_room_high. The unity-gain frequency is under 1 MHz at all seven crossings at 1.08 V with high passives, from 0.335 MHz at sf_cold_1v08_high to 0.918 MHz at fs_cold_1v08_high, and the total is over 8 uA at ss_room_low (8.437 uA) and at all thirty crossings at 1.32 V (8.080 to 9.057 uA with nominal passives, 9.370 to 10.453 uA with low). On the schematic DC gain (60.94 dB least, at fs_hot_1v08_high) and phase margin (56.1 deg least, at ff_hot_1v08_low) hold at every crossing. On the extracted layout ff_hot_1v08_low misses the phase-margin row. Each miss is listed with its figures under ``crossings:opamp_pmos`` in ``signoff/pending``.

The placement's T_min search leaves out sf_cold_1v08_high, whose GB goes from 0.264 to 0.288 MHz while its total goes from 3.653 to 4.543 uA (slope 0.40, where 0.5 is needed), and names it. The placement then finds no total from 5 to 8 uA on the model or with the simulated GB fed back, because every total leaves VSD5 at sf_cold between 19 and 25 mV at nfet -100 mV and pfet +100 mV, against the 80.4 mV floor (``build/crossings/opamp_pmos/placement.txt``). Over the locked corners and the crossings the simulated GB reads 0.929 to 0.969 times the model's.

The start-up testbench holds 0.1 percent of vcm at fs_cold_1v08_high and ss_cold, and misses at ss_cold_1v08_high (+0.120 percent) and sf_cold_1v08_high (+0.205 percent). At both the output at 200 us equals the operating point within 0.0003 percent of vcm, so the follower has started. The miss is its offset at those crossings, 0.72 and 1.23 mV, where the tail has least voltage. Its cause has not been analysed yet.

Layout
------

``tiara.layout.opamp`` draws the dual with the code that draws the NMOS-input op-amp, with the polarity as a parameter (``opamp(parts, "p")``). It places the eight primitive instances that the schematic writer netlists (``tiara.sizing.parts``) as references in the top cell ``opamp_pmos`` and draws only wires, vias and labels between them: the p pair in an n-well ring tied to VDD, the n load mirror and M6 in p-tap rings, the n mirror of M8 and M9, and the pfet sources M10, M5 and M7 in the two-row p mirror, in one n-well ring. That mirror holds 17 units (M10, three of M5 and thirteen of M7) and one dummy unit that evens its rows. The primitives library signs it off as mirror2_p (Primitives guide, mirror section) at the dual's ratio of 1:3:13.

.. figure:: opamp_pmos_layout.png
   :alt: Layout of opamp_pmos with the kit's layer colours
   :width: 60%

   The dual as drawn, with the implant, threshold and well layers hidden (``make floorplan BLOCK=opamp_pmos`` at commit e6f2613).

Floorplan
~~~~~~~~~

The floorplan is the NMOS-input op-amp's with the rows of the two kinds swapped about the pair. The pfet sources sit under the VDD rail, the pair below them, the n parts (the reference mirror, the load and M6) in one row below the pair, and the passives at the bottom over the VSS rail. The pair, the sources, the reference mirror and Rref share their left ring edge. The pair and the load are turned over so that their drain bars face each other, and the sources so that their output bars face the pair. The load sits beside the reference mirror under the pair, and reaches 3.6 um past the pair's right edge, so the OUT1 and TAIL trunks stand right of the load. M6 stands right of the OUT1 trunk, Rz above Cc with its OUT1 end under that trunk, and OUT runs down the right edge. The outline is 91.47 um by 113.50 um, 10,382 um2 (the stretch row allows 15,000 um2).

.. include:: opamp_pmos_floorplan.rst

Wiring
~~~~~~

The wiring rules are the NMOS-input op-amp's: met1 stays inside the parts, met2 runs across and met3 up and down, met4 carries only CZ, and no wire but the pair's own crosses the pair. The n row has no rail of its own. A met2 strap of 1.2 um runs under its three rings, on their bottom sides with a via every 0.6 um, and carries VSS to M6's source bar and, through a met3 riser, to the ring of Rz. One met3 trunk on the left ring edge joins the rail, Rref, the reference mirror and the strap on VSS, and a second one in the same column, above it, joins the pair and the sources to the VDD rail. PBIAS runs up the left edge on met3, between those trunks and the VDD trunk of Rref, from the output bar of M9 to the sources' gate bar. It crosses the input wires at right angles there. BIAS runs from the end of Rref on met2 to the gate bar of M8 and up on met3. N1 drops from the pair's D1 bar straight to the load's gate bar, OUT1 leaves the pair's D2 bar to the right and runs down past the load and the gate of M6 to Rz, and TAIL rises beside the pair to the M5 bar of the sources. OUT never runs beside OUT1 or an input: its trunk stands 27 um right of the OUT1 trunk.

Every port is labelled on met2 in the top cell, and N1, OUT1, TAIL, BIAS and PBIAS on their met3 wires and CZ on its met4 wire. ``tests/test_opamp_layout.py`` runs the NMOS-input op-amp's layout tests on the dual too, checks the floorplan's rows and the outline's area, and draws the dual at other sizes (40 fingers a side in the pair, 12 in M6, 4 units of M5 and 12 of M7, 6 units of Rz and 8 of Cc) and runs drc and lvs on it against the schematic written from the same sizes.

Extraction
~~~~~~~~~~

``signoff/opamp_pmos.toml`` gives the cell its layout with ``parasitics = "rc"`` and names ``build/extracted/opamp_pmos.spice`` as its extracted netlist. ``make build`` writes it as for the NMOS-input op-amp: ``signoff extract`` on ``signoff/extract/opamp_pmos.toml`` and ``python -m tiara.netlist.supplies``, which joins 494 pieces of VDD and VSS at their ports and drops the 12,075 resistors inside them (``make build`` at commit e6f2613). The signal nets keep 1,142 resistors and the netlist 342 capacitors. ``tests/test_opamp_layout.py`` runs the ac testbench at tt_room on Magic's whole rc netlist and on the joined one, with the NMOS-input op-amp's tolerances. ``signoff sim`` of the ac testbench at tt_room on each, at commit e6f2613, read:

=====================  ==========  ======
Figure                 Whole mesh  Joined
=====================  ==========  ======
supply_current (uA)    7.3867      7.3867
dc_gain (dB)           64.920      64.919
unity_gain_freq (MHz)  1.2779      1.2782
phase_margin (deg)     62.000      62.018
psrr (dB)              76.537      76.555
input_noise (nV/rtHz)  65.461      65.460
=====================  ==========  ======

The testbenches solve with ngspice's KLU solver (``.option klu``), apart from the ac testbench, whose noise analysis KLU does not support. On the dual's extracted netlist one tran run at tt_room took 98 s on one core with the default solver and 48 s with KLU, and read the same figures to four digits (thd 0.00554732 against 0.00554731 percent, slew rate 0.570091 against 0.570137 V/us). The tid deck of tt_room took 67 s against 46 s.

Parasitics against the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make budget BLOCK=opamp_pmos`` sets the sizing's budget of each net against its capacitance in the extracted dual, as for the NMOS-input op-amp, with PBIAS as a ninth net. Every net is within its budget, so the layout was not routed again and the dual was not sized again.

.. include:: opamp_pmos_budget.txt
   :literal:

PBIAS and OUT take the most routing, 11.2 and 11.0 fF, PBIAS for its trunk up the left edge. OUT1 takes 7.5 of its 15 fF.

Results on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row passes on the extracted layout at the fifteen locked corners, and all six faults are caught, in ``signoff run signoff/opamp_pmos.toml`` at commit efc0109, which ends SIGNOFF PASS. The table gives the worst figure of each row beside the schematic's from the run at commit 209011a (Figures on the schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted layout
     - Schematic
   * - supply_current
     - at most 8 uA
     - 7.890 uA at ff_hot
     - 7.903 uA at ff_hot
   * - tail_current
     - 0.79 to 1.53 uA
     - 0.940 to 1.322 uA
     - 0.942 to 1.324 uA
   * - dc_gain
     - at least 60 dB
     - 61.80 dB at fs_hot
     - 61.80 dB at fs_hot
   * - unity_gain_freq
     - at least 1 MHz
     - 1.072 MHz at ss_hot
     - 1.150 MHz at ss_hot
   * - phase_margin
     - at least 55 deg
     - 59.12 deg at ss_hot
     - 61.76 deg at ss_hot
   * - input_offset
     - within 8 mV (mean and 3 sigma of 40 samples)
     - -3.114 to 3.458 mV at tt_room
     - -4.006 to 4.224 mV at tt_room
   * - tid_unity_gain_freq
     - at least 0.5 MHz
     - 0.521 MHz at sf_cold
     - 0.561 MHz at sf_cold
   * - tid_dc_gain
     - at least 50 dB
     - 60.39 dB at fs_hot
     - 60.39 dB at fs_hot
   * - tid_grid_points
     - 35
     - 35 at every corner
     - 35 at every corner

The layout costs 6.8 percent of GB at ss_hot and 7.1 percent of the grid's least GB at sf_cold, which keeps 4 percent above its row. The stretch rows read as on the schematic: thd 0.0150 percent at most, input_noise 84.5 nV/rtHz at most and the area 10,382 um2 meet theirs, and psrr (48.80 dB at sf_cold) and thd_follower (over 1 percent at five corners, 14.42 percent at sf_cold) stay listed in ``signoff/pending``. Schematic against extracted layout, below, sets every row at every corner of both netlists side by side and says what moved each.

Layout check
~~~~~~~~~~~~

``python3 -m tiara.checks.layout build/gds/opamp_pmos.gds`` flattens the dual and finds 168 transistors, 8 rings and 6 matched rows (two of the pair, the load, the reference mirror and two of the sources), with no problem. ``tests/test_layout_check.py`` runs it on the built dual, on copies with the ring of the pair, the load, M6, the sources or the reference mirror removed, and on copies with an end dummy of the pair, the sources, the load or the reference mirror dropped. Each copy fails with its own message. The sources' lower row ends on the right in the dummy unit behind its end dummy, so on mirror2_p the check asks for a missing dummy only once the end dummy and both fingers of the dummy unit are gone, which that test also runs.

Schematic against extracted layout
----------------------------------

``make compare BLOCK=opamp_pmos`` runs every bench that ``signoff run`` runs (ac, bias, offset, tid and tran) on the schematic and on the extracted layout at every locked corner, and ``python -m tiara.views.compare`` writes the tables below from the two ``spec/values.csv`` files, as for the NMOS-input op-amp (NMOS-input op-amp page, Schematic against extracted layout, which gives the command's rules and its tests). Every binding row passes on the extracted layout at every locked corner in the runs of the page, at commit 85d784d. The offset row is judged on 40 samples at tt_room, as sign-off judges it, and the 500-sample run on the extracted layout is in Input offset over 500 samples above.

Parasitics by kind
~~~~~~~~~~~~~~~~~~

``make parasitics BLOCK=opamp_pmos`` splits the change into the kinds of parasitic that the extraction adds, with the NMOS-input op-amp's three netlists between the schematic and the layout (NMOS-input op-amp page, Parasitics by kind): the schematic with the two couplings that the budget names at their extracted value (73.8 fF from CZ to OUT and 8.8 fF from OUT to OUT1), the extracted layout without its capacitor cards, and the extracted layout with the junctions of every fet set to zero.

On the dual the tran testbench leaves out the netlist without capacitors. There it did not finish within signoff's limit of 30 minutes a run at tt_cold, tt_hot, ss_cold and ss_hot (at tt_room it took 3 minutes, against about half a minute on the extracted layout), and the cause has not been found. The Makefile passes ``--not-run no_capacitors:tran`` to the table, whose cells of that column read not run for the tran rows, and the table fails if those rows are there after all or if another run lacks a row.

.. include:: opamp_pmos_parasitics.rst

What moved
~~~~~~~~~~

Eight rows moved by more than 2 percent. Each sentence names the columns of the table above that explain it.

- unity_gain_freq falls 6.49 (fs_cold) to 6.88 percent (sf_cold). The 73.8 fF between the MiM plates adds 5.0 percent to the 1.474 pF of Cc, and the 8.8 fF between OUT and OUT1 another 0.6 percent of Miller capacitance, and the two couplings alone take 3.90 to 4.08 percent off the schematic. Without its junctions the extracted layout still loses 6.18 to 6.47 percent, and without its capacitors 0.47 percent at most, so the wiring capacitance, the plates included, makes the change.
- phase_margin falls 3.56 to 4.26 percent, 2.39 to 2.64 deg. The couplings alone raise it by 2.65 to 2.91 percent, since GB falls and the second pole does not. The layout without junctions lowers it by 2.15 to 2.34 percent and the layout without capacitors by 1.18 to 1.79 percent, so the wiring capacitance on OUT1 and OUT and the layout's junctions each lower the second pole. The least margin is 59.12 deg at ss_hot, against 55.
- input_offset moves by -18.2 and +22.3 percent at the two ends of its spread at tt_room, from -4.006 to +4.224 mV on the schematic to -3.114 to +3.457 mV on the layout. The two netlists list their devices in another order, so the 40 samples of sign-off draw other mismatch on each, and the sigma of 40 samples carries about 11 percent of spread of its own. Those sigmas, 1.372 and 1.095 mV, lie on either side of the 1.225 and 1.207 mV of 500 samples on each netlist, and the offset without mismatch differs by 2 uV (Input offset over 500 samples).
- tid_unity_gain_freq falls 6.55 to 7.10 percent. It is the unity-gain frequency at the worst grid point, and it follows unity_gain_freq, which falls 6.49 to 6.88 percent at the unshifted point. At sf_cold it is 0.521 MHz on the layout, 4 percent above its row. The tid bench is not in the split.
- thd rises 2.25 to 6.37 percent. The inverting circuit's distortion is the open-loop distortion divided by the loop gain at 10 kHz, which falls with GB, so it follows the columns of unity_gain_freq: 1.04 to 5.61 percent with the couplings alone and 1.75 to 5.66 percent without the junctions. The row stays under 0.015 percent against its 1 percent.
- thd_follower moves by more than 2 percent at five corners, by 2.01 (ss_cold) to 3.75 percent (tt_cold). At ss_cold, tt_cold and sf_room the output leaves the input near the top of the sine, by 79, 37 and 25 mV at inputs of 0.94 to 1.0 V in the extracted run of the page, the clipping that Transient testbench above traces to the tail's voltage at sf_cold. At ss_hot and ff_room the figure is 0.03 to 0.04 percent, and a change of 3 percent there is about one part in 100,000 of the fundamental. It does not follow GB: the couplings alone move it by up to 6.60 percent (ss_room) and the full layout by -0.65 percent there, so the kinds do not add. The row misses 1 percent at the same five corners on both netlists (sf_cold, ss_cold, tt_cold, sf_room and fs_hot).
- slew_rate falls 8.40 to 10.73 percent. The tail current charges Cc and what lies across it, and the tail current moves by 0.20 percent at most. The couplings alone take 2.90 to 4.79 percent off it (12.43 percent at sf_cold, where the rising step ends near the top of the input range), and the layout without junctions 6.88 to 8.35 percent.
- settling_time rises 9.05 to 47.52 percent, after the slower edge and the lower GB. The layout without junctions lengthens it by 7.60 to 39.82 percent, and the couplings alone shorten it at nine corners (by up to 16.00 percent at tt_cold), where the added phase margin damps the ringing. The two largest changes are at ss_cold (2.414 to 3.561 us) and sf_cold (7.929 to 9.112 us), where the rising step ends at 0.8 V with little voltage left across the tail, so the output creeps into its 0.1 percent band and a small change in its approach moves the time a lot.

Every row at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: opamp_pmos_compare.rst

Faults
------

The dual has the NMOS-input op-amp's five faults. out_short and guard_removed plant their bug in the layout. The other three patch the sizes or the generators that the schematic and the layout both read, so ``make schematic build`` redraws both views and each fault must fail its row on the extracted netlist. All six are caught in ``signoff run signoff/opamp_pmos.toml`` at commit efc0109.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Check it fails
     - Reading
   * - out_short
     - a met1 strap from the drain bar of M6 (OUT) to its gate pad (OUT1), the NMOS-input op-amp's patch of ``tiara.layout.opamp`` (``tests/faults/out_short.patch``)
     - lvs
     - 10 nets in the layout against 11 in the schematic, OUT1 unmatched
   * - guard_removed
     - the tap ring of M6 deleted from the built GDS (``tests/faults/remove_guard.py``)
     - the layout check
     - guard ring missing
   * - cc_third
     - Cc cut from 9 units to 3 (``tests/faults/opamp_pmos/cc_third.patch``)
     - phase_margin
     - 17.93 to 21.62 deg at every corner
   * - tail_double
     - M5 given 6 units against the one of M10 (``tests/faults/opamp_pmos/tail_double.patch``)
     - tail_current
     - 1.700 to 2.641 uA at every corner
   * - tail_double_supply
     - the same patch
     - supply_current
     - 7.533 to 9.208 uA, over 8 uA at eleven corners
   * - input_w_half
     - every second finger of M2 turned off in the pair generator (``tests/faults/input_w_half.patch``, shared with the NMOS-input op-amp)
     - input_offset
     - 24.99 to 33.31 mV (mean and three sigma)

On the schematic, at commit 95310d3, cc_third read 20.8 to 24.3 deg and tail_double_supply was over 8 uA at twelve corners.

CI time
-------

The plan gives the dual three times the NMOS-input op-amp's simulation share, because a point of the plan's review deck of the dual took 3.1 times as long (Design review, finding 32). The whole ``signoff run signoff/opamp_pmos.toml`` on the schematic took 55.8 s pinned to 2 cores at commit 95310d3 (ac, bias and offset at every corner and the four faults). With the tid and tran testbenches it took 7.6 minutes at commit 209011a, of which the spec check took 409 s and the faults 49 s. The tid testbench took 16 to 23 s a corner in that run, and the tran testbench about 30 s a corner in a run of its own (``signoff sim signoff/opamp_pmos.toml tran --schematic -j 4``, 126 s for the fifteen corners).

The machine's speed varies. Two runs of ``.ci/run`` on clean clones, 2 cores each, gave the stage times below, and the same NMOS op-amp stage took 8.4 minutes in one and 15.6 in the other. One ngspice follower run (op and two loop AC sweeps, ``tests/follower.py``) on the schematic at tt_room took 0.16 to 0.20 s for opamp_nmos and 0.22 to 0.24 s for the dual in the first hour of the work, and 0.25 to 0.31 s and 0.45 to 0.47 s just after the second CI run.

.. list-table:: Stage times of ``.ci/run`` on clean clones with 2 cores, and the projection for release 0.4 (minutes)
   :header-rows: 1

   * - Stage
     - At commit 014c3b4
     - At commit e2ab890
     - Projected, at e2ab890's speed
   * - installs, pytest, build
     - 13.1
     - 16.2
     - 16.2
   * - primitives
     - 0.5
     - 0.6
     - 0.7, with the two-row p mirror cell
   * - opamp_nmos, extracted layout, six faults
     - 8.4
     - 15.6
     - 12.5, with the shorter sine runs below
   * - opamp_pmos
     - 0.8 (schematic, ac, bias, offset, four faults)
     - 1.3
     - 20.8, the NMOS op-amp's stage scaled by the instance count (207 against 125 kit devices)
   * - views
     - none yet
     - none yet
     - 2, the plan's line
   * - total
     - 22.9
     - 33.7
     - 52.2

At the speed of the first run the same projection gives 34 minutes, and at the speed of the second it passes the 45 minutes of the budget. The tran testbench was the largest share of the NMOS op-amp's stage. In a ``signoff run signoff/opamp_nmos.toml`` pinned to 2 cores at commit e2ab890, which took 14.5 minutes, its fifteen runs took 1141 s together and 622 s from the first to the last, against 313 s and 167 s for the tid testbench. As the plan orders, its sine runs were shortened first. Each now ends two periods after one period of settling, which read the same figures in 28 percent less time (NMOS-input op-amp page, Transient testbench), and the dual's tran deck will be written from that deck. The next share is in the tests, whose three whole runs of the sizing command (the NMOS op-amp's twice, the dual's once) took 248 s together in a ``python -m pytest --durations=45`` run on 6 cores with the shortened sine runs, more than any other tests. The tests took 13.0 and 16.1 minutes in the two runs, against 8.1 minutes at commit c666c4e before the dual, because the gm/Id tables now hold the dual's fingers over wider voltage ranges and the dual's sizing command and its ngspice comparisons run in the tests.

With the layout, the dual's stage runs every bench on the extracted netlist. ``.ci/run`` on a clean clone with 2 cores at commit f5bb191 took 47.2 minutes: installs 0.1, tests 22.5, build 0.3, opamp_nmos 8.1, opamp_pmos 15.7 and primitives 0.6 minutes. The dual's tid runs summed 11.6 minutes of it, against 4.7 for the NMOS-input op-amp's. That is under the 60-minute limit and over the plan's 45 minutes, so the largest shares are the next to shorten. Before that run the decks were moved to ngspice's KLU solver, which halved the dual's extracted tran run and cut its tid deck by a third (Extraction, under Layout).

The two largest shares of the dual's stage were then shortened. The tran testbench runs its two sines in one transient and holds the step for 40 us (NMOS-input op-amp page, Transient testbench), and the tid testbench reads each point in a plot of its own, where each of its 553 reads a point is quicker than in the operating point's plot, which holds every node of the extracted netlist. On the dual's extracted layout at sf_cold the tid run took 42.6 s against 49.2 s (``signoff sim signoff/opamp_pmos.toml tid --corner sf_cold -j 1``, before and after commit 6dab658), with the same point table. ``.ci/run`` on a clean clone with 2 cores at commit 113089a took 38.4 minutes: installs 0.0, tests 19.6, build 0.3, opamp_nmos 6.0, opamp_pmos 11.8 and primitives 0.6 minutes, with the tid runs summed to 4.5 minutes for the NMOS-input op-amp and 10.0 for the dual, against 46.7 minutes at commit e0e5412 (tests 21.8, opamp_nmos 7.8, opamp_pmos 16.2).
