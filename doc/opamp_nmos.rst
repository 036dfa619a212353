NMOS-input op-amp
=================

opamp_nmos is a two-stage Miller op-amp for a 1.2 V supply and a 5 pF load. An nfet_01v8_lvt pair (M1, M2) drives a pfet_01v8_lvt mirror (M3, M4), a pfet common-source stage (M6) drives the output, and Cc in series with Rz closes the Miller loop between the first-stage output and OUT. The block biases itself: Rref feeds the diode M8 from VDD, and the tail M5 and the output sink M7 mirror M8. There is no bias pin and no power-down.

The schematic is ``cells/opamp_nmos.spice``. It is written by ``tiara.sizing.schematic`` from the sizes in ``cells/opamp_nmos.toml``, and every device is split into the fingers and units that the pair, mirror, fet, mim and resistor generators draw. You instantiate it as any subcircuit::

    .include cells/opamp_nmos.spice
    xamp vdd 0 inp inn out opamp_nmos

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V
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
     - input pair
     - nfet_01v8_lvt
     - 56/3 each
     - ``pair``, 14 fingers of 4/3 per side
   * - M3, M4
     - load mirror
     - pfet_01v8_lvt
     - 20/4 each
     - ``mirror`` 1:1, a unit of two 10/4 fingers
   * - M6
     - second stage
     - pfet_01v8_lvt
     - 20/1
     - ``fet``, 8 fingers of 2.5/1
   * - M8, M5, M7
     - bias diode, tail, second-stage sink
     - nfet_01v8_lvt
     - 8/4, 24/4, 88/4
     - ``mirror`` 1:3:11, units of two 4/4 fingers
   * - Cc
     - Miller capacitor
     - cap_mim_m3_1
     - 1.746 pF
     - ``mim``, 9 units of 9.7 x 9.7, top plate on the Rz side
   * - Rz
     - nulling resistor
     - res_high_po_0p35
     - 55.0 kohm
     - ``resistor``, 4 units of 12.855
   * - Rref
     - bias reference
     - res_high_po_0p35
     - 1.643 Mohm
     - ``resistor``, 40 units of 40.32

Values of Cc, Rz and Rref are at tt and 27 C. The figures on this page come from ``python -m tiara.sizing opamp_nmos`` at commit e07d438, on the tables that ``python -m tiara.sizing.gmid`` made at that commit, as ``make test`` runs both in ``.ci/run``, unless a row names another run.

Operating point at tt_room
--------------------------

The predicted column is the sizing's operating point. The ngspice column is the schematic in a unity-gain follower at vcm = 0.6 V with the kit's models, as ``tests/test_sizing_design.py`` runs it in ``make test`` at commit e07d438 (ngspice 45). Its loop is measured by double injection, as the ac testbench measures it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Predicted
     - ngspice
   * - total supply current (uA)
     - 7.071
     - 7.070
   * - tail current, M5 (uA)
     - 1.340
     - 1.340
   * - gm1 (uS)
     - 17.84
     - 17.77
   * - gm6 (uS)
     - 70.22
     - 70.14
   * - VSG3 (mV)
     - 496.6
     - 496.6
   * - VSG6 (mV)
     - 504.4
     - 504.3
   * - DC gain at 1 Hz (dB)
     - 70.37
     - 70.37
   * - unity-gain frequency (MHz)
     - 1.457
     - 1.426
   * - phase margin (deg)
     - 69.7
     - 68.7

The sizing's model of the loop is a nodal analysis of the follower at each frequency, with every transistor's gm, gmb, gds and the nine charge derivatives of BSIM4 (so the drain and source take their shares of the gate charge), the diffusion junctions on each node, and Cc and Rz. It breaks the loop at INN by the same double injection as the ac testbench. ``tests/test_sizing_design.py`` compares it with ngspice at the fifteen locked corners (``make test`` at commit e07d438). The total agrees within 0.94 percent, the unity-gain frequency reads 2.2 to 6.4 percent high (highest at the cold corners), the phase margin 0.3 to 1.1 deg high, and the DC gain within 0.2 dB except at ff_hot and fs_hot, where it reads 1.42 and 0.70 dB low. The predicted against simulated table below sets the prediction against signoff's own runs.

Sign-off on the schematic
-------------------------

``signoff run signoff/opamp_nmos.toml`` signs off the schematic until the layout is drawn. The configuration lists the cell with no layout, so every row is judged on ``cells/opamp_nmos.spice`` as ROW/schematic, and each ROW itself stays open in ``signoff/pending`` until the layout exists. ``make`` and ``.ci/run`` run it after the primitives. It has five testbenches: ac, bias, tran (see Transient testbench below), tid (see Threshold-shift grid below) and offset (see Input offset below).

The ac testbench (``benches/ac.sp``) holds the op-amp as a unity-gain follower at vcm with CL = cload, and runs one ngspice process a corner. It breaks the loop at INN by Middlebrook's double injection. A zero-volt source in the feedback wire injects a voltage in one AC run, which gives Tv = -v(OUT)/v(INN). An AC current into INN in a second run splits into the current on into OUT and the current into the gate of M1, and their ratio is Ti. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). A voltage injection alone is not enough here, because the gate of the pair is a finite load against the output impedance of the second stage near the crossing. A copy of the testbench that prints Tv in place of T, run through ``signoff sim`` at commit e07d438, reads 1.400 MHz and 72.1 deg at tt_room, where T gives 1.426 MHz and 68.7 deg. Over the fifteen locked corners it reads the phase margin 2.9 to 3.9 deg high and the unity-gain frequency 1.7 to 2.0 percent low, so the error is on the optimistic side of the phase margin row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Analysis
     - Unit
   * - supply_current
     - operating point, current drawn from vdd
     - uA
   * - dc_gain
     - loop gain T at 1 Hz
     - dB
   * - unity_gain_freq
     - first fall of T through 0 dB
     - MHz
   * - phase_margin
     - 180 deg plus the phase of T at that frequency
     - deg
   * - psrr_1k
     - AC on vdd, the follower's output referred to the input at 1 kHz
     - dB
   * - input_noise_10k
     - noise at OUT referred to INP, at 10 kHz
     - nV/rtHz

The bias testbench is a command (``python3 -m tiara.benches.bias``, with the deck template ``benches/bias.sp.j2``). It prints tail_current, the drain current of M5 in uA, at the operating point of the same follower. It reads the netlist that signoff gives it through the project's netlist reader and finds the fingers of M5 by their nets, never by an instance name, because extraction renumbers the devices. A finger of M5 is an nfet with its gate on BIAS and its drain and source on TAIL and VSS in either order, each net taken by its base name (the part before ``__``, since an rc extraction splits a net into pieces). A zero-volt source is put in series with the TAIL side of each finger, so each reading is the current into the finger from TAIL whatever order the card lists drain and source in, and the bench prints their sum. It exits non-zero when no finger matches, when the matched width differs from the width of M5 that the schematic writer draws from the sizes (24 um) by more than 2.5 nm (half the 5 nm drawing grid), when a sensor is not read back or carries no current from TAIL, and on any ngspice error.

The tail_current row is the project's own. Its window of 1.00 to 1.68 uA is the tail current that ``python -m tiara.sizing opamp_nmos`` predicts at the locked corners (1.187 to 1.459 uA), widened by 15 percent. That margin holds the 3-sigma mismatch of the M8 to M5 mirror (about 10 percent) and the model's 1 percent against ngspice, and a doubled tail ratio still reads 2.375 uA or more, far above the top. The command prints the window and fails if a doubled tail at the corner of least current would stay inside it.

``tests/test_ac_bench.py`` runs the ac testbench on two kit-free loops of ideal elements (test fixtures), and ``tests/test_bias_bench.py`` runs the bias testbench. The figures are from ``make test`` at commit e07d438.

.. list-table::
   :header-rows: 1

   * - Case
     - Expects
   * - ac, two-pole macromodel (``tests/cases/ac_macromodel.spice``)
     - every figure within 1 dB, 5 percent or 2 deg of its hand value. The voltage ratio read with the wrong sign puts the phase margin 180 deg off, read the other way it finds no falling crossing and fails, and a second pole moved by a factor of 2 moves the phase margin by 12 deg.
   * - ac, one-pole amplifier whose 10 kohm output drives CL and a 1 pF gate at INN (``tests/cases/ac_loaded_loop.spice``)
     - the written loop within 0.1 dB and 0.2 deg of the closed form a0 / ((1 + s/w1)(1 + s Rout (CL + Cin))) from 1 Hz to 100 MHz. It is within 1e-7 dB and 5e-7 deg, and the phase margin reads 70.503 deg against 70.504 deg by hand.
   * - ac, the same loop by voltage injection alone, with the current ratio inverted, or with the probe reversed
     - 74.088 deg, more than 1 deg high. The inverted ratio finds no crossing, and the reversed probe misses the closed form by 69 dB.
   * - bias, the schematic at tt_room
     - 1.34023 uA, the drain current that a second simulation of the same follower reads from the schematic's M5 by name
   * - bias, a netlist written as Magic writes an rc extraction (``tests/cases/bias/opamp_nmos_rc.spice``: M5, M8 and M7 in 4 um fingers on net pieces, every second finger listed source first)
     - 1.34026 uA, within 0.5 percent of the second simulation, with every finger at 0.2234 uA
   * - bias, one finger dropped, 24.003 um in all, no finger on BIAS, a garbled netlist, a missing file or variable, a header without models, or the sensors put on the VSS side by a deliberate-bug patch
     - exit 1. 24.002 um passes.
   * - bias, the M5 to M8 ratio doubled in a patched copy of the sizes
     - 2.66646 uA, with the expected width following the sizes to 48 um

``tests/test_loop_break.py`` sets the ac testbench against two plain ngspice decks of the committed schematic with the kit's models (``make test`` at commit e07d438). A double-injection deck written apart from the testbench reads the same unity-gain frequency and phase margin at tt_room (1.4259 MHz and 68.725 deg) and at fs_hot (1.0793 MHz and 65.509 deg), within the allowed 1 percent and 0.5 deg. A loop opened for AC by a 1 TH inductor in the feedback wire, driven at INN through a 1 F capacitor, with a replica of the op-amp whose input hangs the pair's gate back on OUT, reads 68.741 deg at tt_room, within 1 deg of the testbench. Without the replica the inductor also takes the gate off OUT, and the phase margin reads 70.680 deg, 1.955 deg high.

Results at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from ``signoff run signoff/opamp_nmos.toml`` at commit e07d438. Every row passes on the schematic at all fifteen corners. The tail current is the bias testbench's and the rest are the ac testbench's. PSRR and noise are stretch rows, which gate nothing.

=======  ===========  =========  =========  ========  ========  =========  ===============
Corner   Supply (uA)  Tail (uA)  Gain (dB)  GB (MHz)  PM (deg)  PSRR (dB)  Noise (nV/rtHz)
=======  ===========  =========  =========  ========  ========  =========  ===============
tt_cold  6.762        1.251      69.5       1.606     71.8      65.2       46.1
tt_room  7.070        1.340      70.4       1.426     68.7      64.5       56.3
tt_hot   7.266        1.405      69.7       1.176     67.0      63.0       73.6
ss_cold  6.804        1.251      69.4       1.602     72.0      65.1       46.1
ss_room  7.126        1.345      70.4       1.430     68.9      64.5       56.4
ss_hot   7.334        1.414      70.6       1.185     67.0      63.1       73.6
ff_cold  6.707        1.247      69.6       1.602     71.4      65.2       46.0
ff_room  7.002        1.333      70.2       1.416     68.5      64.5       56.3
ff_hot   7.188        1.394      66.8       1.158     67.1      62.8       73.4
sf_cold  6.983        1.302      68.9       1.718     73.8      65.1       45.2
sf_room  7.285        1.389      70.1       1.519     70.8      64.6       55.5
sf_hot   7.471        1.451      70.6       1.245     69.0      63.2       72.7
fs_cold  6.538        1.199      69.8       1.487     69.1      64.9       46.7
fs_room  6.854        1.292      69.9       1.329     66.1      64.3       57.0
fs_hot   7.061        1.360      61.7       1.079     65.5      62.2       74.0
=======  ===========  =========  =========  ========  ========  =========  ===============

The least margins are at fs_hot, with 61.7 dB of gain against 60 dB, 1.079 MHz against 1 MHz and 65.5 deg against 55 deg. The highest total is 7.471 uA at sf_hot, against 8 uA. The unity-gain frequency at fs_hot is under the sizing's design margin of 1.1 MHz, because the model reads it 2.4 percent high there (see Predicted against simulated), and that miss is listed under ``sizing:opamp_nmos``.

.. figure:: opamp_nmos_bode.png
   :alt: Loop gain and phase of the follower at tt_room and fs_hot

   Loop gain T of the follower at tt_room and at fs_hot, the corner of least gain, GB and phase margin (``make bode`` at commit e07d438).

The loop falls through the crossing and keeps falling, to -37 dB at 100 MHz and -52 dB at 1 GHz at tt_room. A voltage injection alone levelled off near -21 dB above about 10 MHz, where the injected volt divides between CL and the gate of M1. Double injection carries that gate on OUT, as it is in the follower.

Transient testbench
~~~~~~~~~~~~~~~~~~~

The tran testbench (``benches/tran.sp``) holds two copies of the op-amp with CL = cload each: the same follower as the ac testbench, and an inverting amplifier of unity gain with R1 = R2 = 1 Mohm, INP at vcm and the input sine fed through R1 to INN. This is the circuit in which the thesis studied (Total ionizing dose effects on operational amplifiers and their basic building blocks, sections 5.2 and 5.5) measures distortion. Both inputs stay at the common mode, and only the output swings. One ngspice process runs three transients, and the circuit that a run does not drive sits at vcm. The post script (``python3 -m tiara.benches.waveform``) reads the waveforms that the runs write into the run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Circuit and stimulus
     - Taken as
     - Unit
   * - thd
     - inverting, 0.4 V peak sine at 10 kHz around vcm, five periods from the operating point
     - harmonics 2 to 6 against the fundamental, over the last two periods
     - %
   * - thd_follower
     - follower, the same sine, so the input common mode swings from 0.2 to 1.0 V
     - as thd
     - %
   * - slew_rate
     - follower, input step from vcm - 0.2 V to vcm + 0.2 V at 5 us and back at 105 us
     - 10 to 90 percent of the output's own swing, slower edge
     - V/us
   * - settling_time
     - follower, the same steps
     - from the input step until the output stays within 0.1 percent of its swing around its final level, slower edge
     - us

The script also prints each edge's figures (slew_rise, slew_fall, settling_rise, settling_fall). It exits non-zero, which voids the run, when a waveform file is missing or garbled or its columns are not the circuit's, when an input is not the deck's sine or step within 1 percent, when the follower's output moves by less than half the input, when an edge settles in the last fifth of its 100 us window, where settling is not decided, and when the inverting circuit's output fundamental is not the inverted input within 1 percent in size and 10 deg in phase. The script prints what this check saw as inverting_gain and inverting_lag, the degrees by which the output lags the inverted input. On the schematic they read 0.9970 to 0.9991 and 0.68 to 0.97 deg over the fifteen corners.

The figures are from ``signoff run signoff/opamp_nmos.toml`` at commit 1766c78. All four are stretch rows, which gate nothing. slew_rate and settling_time have no limit.

=======  =======  ================  ================  =============  ======================
Corner   thd (%)  thd_follower (%)  Slew rate (V/us)  Settling (us)  Rising edge (V/us, us)
=======  =======  ================  ================  =============  ======================
tt_cold  0.0109   7.889             0.596             2.071          0.671, 0.759
tt_room  0.0165   2.579             0.623             1.302          0.665, 0.854
tt_hot   0.0285   0.319             0.623             1.467          0.636, 0.992
ss_cold  0.0103   9.568             0.593             2.741          0.685, 0.768
ss_room  0.0155   3.793             0.625             1.642          0.680, 0.850
ss_hot   0.0267   0.476             0.635             1.496          0.649, 0.979
ff_cold  0.0117   6.258             0.596             1.465          0.658, 0.764
ff_room  0.0176   1.612             0.618             1.269          0.649, 0.868
ff_hot   0.0306   0.264             0.584             1.315          0.625, 1.009
sf_cold  0.0102   9.146             0.640             1.423          0.702, 0.854
sf_room  0.0149   2.623             0.656             1.262          0.686, 0.777
sf_hot   0.0251   0.239             0.659             1.243          0.659, 0.918
fs_cold  0.0126   10.134            0.554             3.190          0.654, 0.860
fs_room  0.0191   4.195             0.584             1.851          0.647, 0.931
fs_hot   0.0341   2.054             0.506             1.470          0.614, 1.066
=======  =======  ================  ================  =============  ======================

thd meets its 1 percent row at every corner, 0.0102 to 0.0341 percent. It is highest when hot, where the unity-gain frequency, and with it the loop gain at the harmonics, is lowest.

thd_follower misses the same limit at 11 of 15 corners, worst at the cold corners (10.1 percent at fs_cold). The follower's sine takes the input from 0.2 to 1.0 V. The tail source needs the input above VGS1 plus its own saturation voltage, and the load needs it below the pair's drains plus VT1, which leaves the NMOS pair about 0.5 to 0.85 V at 1.2 V. This is finding 8 of the design review. The range is narrowest when cold, where the thresholds are highest. The design has no rail-to-rail input, so the miss stays listed under ``stretch:opamp_nmos:thd_follower`` in ``signoff/pending``.

The falling edge is the slower one in both step figures at every corner but sf_hot, where the two slew rates are within 0.3 percent. It ends at vcm - 0.2 V = 0.4 V, where the tail source has the least headroom. The rising slew rate is near the tail current over Cc, 1.340 uA / 1.746 pF = 0.77 V/us at tt_room, less the rounding of the last part of the swing that the 10 to 90 percent window takes in.

``tests/test_waveform.py`` checks the arithmetic on waveforms of known form, written at uneven time steps as ngspice writes them. A 1 percent third harmonic reads 1.000 percent, the sixth harmonic counts and the seventh does not, and a ramp of 1 V/us and ramps that end in exponential tails read their hand slew rate and settling time within 1 percent, with the slower edge picked whichever edge it is. thd and thd_follower are each read from their own run, with 1 and 3 percent in either order, and an inverting output of 0.991 or 1.009 times the input or 9.5 deg off passes, where 0.989, 1.011 or 10.5 deg fails, as does a follower's output.

``tests/test_tran_bench.py`` runs the testbench deck and the script on a kit-free op-amp with a clipped transconductor (``tests/cases/tran_macromodel.spice``), which slews at I/C until its error falls to I/gm and then settles with tau = C/gm. With 1 uA one way and 0.6 uA the other it reads 0.5686 and 0.3698 V/us against 0.5688 and 0.3700 V/us by hand, and 1.362 and 1.707 us against 1.363 and 1.708 us. The same op-amp with an input offset of 0.01 /V2 times the cube of its output holds the output on a known cubic of the input, and the inverting circuit reads 0.08060 percent against 0.08064 percent by hand, the follower 0.04017 percent against 0.04018 percent. Two deliberate-bug patches make a copy of the bench take thd from the follower: the post script reading the follower's file fails on the phase check, and the deck writing the follower's nodes fails on the columns. On the schematic at tt_room, ngspice's own ``fourier`` over the last period of the inverting run reads 0.01648 percent, the same as the post script to four digits, and on a sine with 1 percent third and 0.5 percent fifth harmonic the two read 1.11802 and 1.11803 percent. These figures are from ``make test`` at commit 1766c78.

Threshold-shift grid
~~~~~~~~~~~~~~~~~~~~

Total ionizing dose moves the thresholds, so the op-amp must keep a unity-gain frequency of 0.5 MHz and a DC gain of 50 dB at every point of a grid of shifts at every corner. The grid moves every nfet threshold by tid_n_low to tid_n_high (-100 to +50 mV) and every pfet threshold magnitude by 0 to tid_p_high (+100 mV), tid_step (25 mV) apart, which gives 35 points. The tid testbench takes these four values from the corner's parameters.

The testbench is a command (``python3 -m tiara.benches.tid``, with the deck template ``benches/tid.sp.j2``). It reads the netlist that signoff gives it through the project's netlist reader and puts a voltage source in series with the gate of every fet, so that an nfet's gate sees Vg - dVn and a pfet's gate sees Vg + dVp (the method of the Threshold-shift method page). It then writes one ngspice deck for the corner that steps through the 35 points with ``alter`` on those sources. At each point it runs the operating point of the same follower as the ac testbench and the same two AC runs of double injection at INN, and it reads the operating data below from M1, M5 and M6, found by their nets as the bias testbench finds M5. It prints the least unity-gain frequency and the least DC gain over the grid, and grid_points, the count of points that were fully measured.

.. list-table::
   :header-rows: 1

   * - Column of ``tid_points.csv``
     - Reading at each point
     - Unit
   * - dc_gain, unity_gain_freq, phase_margin
     - loop gain T as the ac testbench reads it
     - dB, MHz, deg
   * - supply_current
     - current drawn from vdd
     - uA
   * - tail_current
     - sum of the sensors on the TAIL side of every finger of M5
     - uA
   * - gm1, gm6
     - sum of gm over the fingers of M1 and of M6
     - uS
   * - vds1, vds5
     - least VDS over the fingers of M1 and of M5, each finger's VDS signed by the order in which its card lists drain and source
     - mV

ngspice exits 0 when an ``alter`` names no device, when a measure fails and when an operating point is lost, so the testbench checks its own run. It exits non-zero when it inserted no source, or a different number of sources of either fet type than there are fets of that type, when the value of a source read back at a point is more than 1 mV from the grid's value, or the voltage across it is not that value in the sense above, when the log holds an ngspice error, a failed measure or a failed operating point, and when a point was measured in part. It also exits non-zero when a device's fingers do not add up to the width that the schematic writer draws from the sizes. A point the deck never reached is left out of grid_points, so that the tid_grid_points row fails. Each run writes ``tid_points.csv`` and ``tid.json`` (the run's seconds) in its run folder, and ``.ci/run`` prints the minutes of the fifteen runs, summed, among its stage times.

``make tid`` runs the testbench at every corner through ``signoff sim`` and rewrites ``doc/opamp_nmos_tid_table.rst``, ``doc/opamp_nmos_tid.png`` and ``doc/opamp_nmos_tid_points.csv`` (every point of the two worst corners) with ``python -m tiara.views.tid_map``. The table below is that file. ``signoff run signoff/opamp_nmos.toml`` at commit d1aab9b gives the same least figures: tid_unity_gain_freq/schematic 0.99533 MHz at fs_hot, tid_dc_gain/schematic 57.9127 dB at sf_cold, and tid_grid_points/schematic 35 at every corner, so the three rows pass on the schematic at all fifteen corners.

.. include:: opamp_nmos_tid_table.rst

.. figure:: opamp_nmos_tid.png
   :alt: Unity-gain frequency over the grid at fs_hot and DC gain over the grid at sf_cold

   Unity-gain frequency over the grid at fs_hot and DC gain over the grid at sf_cold, the worst point of each outlined (``make tid`` at commit d1aab9b).

The unity-gain frequency is least at nfet +50 mV at every corner. That shift lowers VGS8 and with it Iref, which every current of the block mirrors, so gm1 falls with it (14.43 to 13.43 uS at fs_hot). At a fixed nfet shift the pfet shift moves it by under 3 percent, except at sf_cold (9 percent). The DC gain is least at nfet -100 mV at the five cold corners, at tt_room, ss_room, ff_room and sf_room, and at sf_hot, with pfet +100 mV at all of them but ff_room. That is the combined case of the plan's headroom table: the tail node rises and the first-stage output falls, and VDS1 comes down to 88 mV at sf_cold, as the sizing's VDS1 check predicts for that point. At tt_hot, ss_hot, ff_hot, fs_room and fs_hot the gain is least at nfet +50 mV with no pfet shift instead, the point of least current and lowest pfet threshold. The least VDS5 is 91 mV, at fs_cold.

``tests/test_tid_grid.py`` runs the testbench at fs_hot (``make test`` at commit d1aab9b). A second deck, in which a test function types a source in series with every gate of the schematic and writes the shifts by hand, gives 0.99533 MHz and 61.3343 dB at the worst point (nfet +50 mV, pfet 0), the same as the testbench, and the same operating data within 0.01 mV and 0.1 percent. At the unshifted point both read 1.07928 MHz, which is the ac testbench's figure at fs_hot. A copy of the schematic with M1, M5 and M6 split into fingers on separate net pieces, every second finger listed source first, reads the same as the split copy listed drain first, within 0.1 mV and 0.1 percent. Deliberate-bug patches in ``tests/faults`` are applied to a copy of the project, and each run fails:

.. list-table::
   :header-rows: 1

   * - Patch
     - Deliberate bug
     - What the testbench does
   * - ``tid_dropped_prefix.patch``
     - the sources lose the top instance from their names
     - exits on the ngspice error "no such device"
   * - ``tid_pfet_sign.patch``
     - the pfet sources are written in the nfet sense
     - exits at the first point with a pfet shift, where the gate moves -25 mV against the grid's +25 mV
   * - ``tid_grid_skip.patch``
     - the grid drops its last point
     - prints grid_points = 34, which fails the tid_grid_points row of 35
   * - ``tid_failed_measure.patch``
     - the crossing is sought at 200 dB
     - exits on the failed measure
   * - ``tid_no_operating_point.patch``
     - a second source ties VDD to ground
     - exits on the failed operating point

The tests also give the grid reader ends just off a whole number of steps (2 uV past each end fails, 0.5 uV passes), a grid that does not hold zero, a step of zero, missing and garbled parameters, source read-backs 0.99 and 1.01 mV off, and a part-measured point. On the schematic one corner's run takes about 2 s.

Faults
~~~~~~

Each fault is a patch in ``tests/faults``, applied by the faults check to a copy of the project, after which ``make schematic`` rewrites the schematic. cc_third and tail_double patch the sizes in ``cells/opamp_nmos.toml``. input_w_half patches the schematic writer (``tiara/sizing/schematic.py``), because the sizes give both input devices one finger count. The figures are from the same run as the table above. tail_double is caught through the bias testbench, which finds the doubled M5 at its doubled width, because the expected width follows the sizes.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Figure under the fault
   * - cc_third
     - Cc of 3 units instead of 9
     - phase_margin/schematic
     - 23.8 (fs_room) to 29.5 deg at every corner
   * - tail_double
     - M5 of 6 units instead of 3
     - tail_current/schematic
     - 2.381 to 2.886 uA at every corner
   * - tail_double_supply
     - the same patch
     - supply_current/schematic
     - 8.038 to 8.906 uA at twelve corners. tt_cold (7.996 uA), ff_cold (7.936 uA) and fs_cold (7.721 uA) stay under 8 uA, because the total is least when cold.
   * - input_w_half
     - M2, the device on INP, of 7 fingers instead of 14
     - input_offset/schematic
     - -30.347 to -24.038 mV (mean minus and plus three sigma of 40 samples at tt_room). For the same current the half-width device needs n UT ln 2 more gate voltage in weak inversion, about 25 mV with n = 1.4, so OUT settles that far below INP.

Predicted against simulated
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make simulated`` runs the ac and bias testbenches through ``signoff sim`` and then ``python -m tiara.sizing opamp_nmos --simulated``, which predicts the committed sizes at every locked corner and prints the predicted and simulated total, tail current, GB, phase margin and gain side by side. It exits 1 if the predicted GB differs from the simulated one by more than a factor of 1.10 at any corner, because the sizing keeps 10 percent of GB above the 1 MHz row, and a larger error could turn a predicted pass into a simulated miss. ``tests/test_sizing_compare.py`` runs it on a fresh ``signoff sim`` run and on a copy with one GB halved, which must fail. At commit e07d438, with both the model and the testbench on the double-injection loop gain, the predicted GB is 1.022 to 1.064 times the simulated one, the total and the tail current agree within 0.95 percent, the phase margin reads 0.2 to 1.1 deg high, and the gain agrees within 0.2 dB except at ff_hot and fs_hot (1.4 and 0.7 dB low). At fs_hot the prediction is 1.105 MHz against the 1.1 MHz design margin, and ngspice reads 1.079 MHz.

Input offset
~~~~~~~~~~~~

The offset testbench (``benches/offset.sp``) holds the op-amp as a unity-gain follower at vcm with CL = cload, runs an operating point, and prints input_offset = vout - vin in mV. Each run is one mismatch sample. signoff runs it on 40 fixed-seed samples at tt_room, as the locked row states, and judges the mean minus and plus three sigma against -8 to 8 mV. ``make mc`` runs 500 samples at each of the fifteen locked corners and writes the table of the page Input offset of opamp_nmos over 500 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Sigma (mV)
   * - ``signoff run signoff/opamp_nmos.toml`` at commit e07d438, tt_room
     - 40
     - -3.074
     - +2.369
     - 0.907
   * - ``make mc`` at commit e07d438, tt_room
     - 500
     - -3.423
     - +3.225
     - 1.108
   * - ``make mc`` at commit e07d438, every corner
     - 500 each
     - -3.808 (sf_hot) or above
     - +3.343 (sf_hot) or below
     - 1.076 to 1.192

The sizing predicts the spread from the kit's threshold mismatch coefficients, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt (the plan's section Offset budget). A pair of W L per side has sigma(dVth) = sqrt(2) A / sqrt(W L): 0.595 mV for the 56/3 input pair and 1.722 mV for the 20/4 load mirror, whose part is referred to the input by gm3/gm1. The offset of the second stage is divided by the first stage's gain and left out. ``python -m tiara.sizing opamp_nmos --offset [VALUES]`` prints the two parts, their root sum of squares and the predicted systematic offset against the mean and sigma of an offset run, and exits 1 if a predicted sigma is more than a factor of 1.4 from the simulated one. Forty samples put the sample sigma within that factor of the true one in 995 draws of 1000, and a prediction off by a factor of 2 falls outside it. ``make offset`` runs it on the 40 samples of ``signoff sim``.

.. list-table:: Predicted against simulated spread
   :header-rows: 1

   * - Run
     - gm3/gm1
     - Predicted sigma (mV)
     - Simulated sigma (mV)
     - Predicted over simulated
     - Systematic, predicted against mean (mV)
   * - ``make offset`` at commit e07d438, 40 samples at tt_room
     - 0.570
     - 1.147
     - 0.907
     - 1.265
     - -0.089 against -0.352
   * - ``python -m tiara.sizing opamp_nmos --offset build/mc/opamp_nmos/spec/values.csv`` after ``make mc``, at commit e07d438, 500 samples at every corner
     - 0.536 (fs_room) to 0.619 (sf_hot)
     - 1.098 to 1.221
     - 1.076 to 1.192
     - 1.008 to 1.036
     - within 0.036 mV at every corner

Cc and Rz do not move the operating point, so these figures are the same as at commit d5ef02d, before Cc and Rz were sized again. The load mirror gives about three quarters of the variance. The 40 samples at tt_room read a sigma 18 percent under the 500-sample one, which is within the spread of 40 samples.

``tests/test_offset_bench.py`` checks the bench and the prediction:

.. list-table::
   :header-rows: 1

   * - Test
     - Expects
   * - 5 mV in series with INP, at tt_room with no mismatch
     - input_offset moves by +5 mV within 0.05 mV (it reads -0.088 and 4.912 mV, a move of 4.999 mV); the same bench printing vin - vout moves by -5 mV, so a swapped difference is caught
   * - samples 1 and 2 run again on their own
     - the same offsets as in the 40-sample run, and two different ones
   * - prediction against a fresh 40-sample run
     - ``--offset`` exits 0, and exits 1 when the simulated spread is doubled or halved
   * - pair sigma and the gm ratio
     - 0.5953 mV for 56/3 nfet and 1.7219 mV for 20/4 pfet by hand, and the load's part scaled by gm3/gm1
   * - the factor's edges
     - 1.39 passes and 1.41 fails, with the larger sigma on either side
   * - a missing file, a garbled number, a corner with one value, a corner not locked, a row not written as 3sigma
     - exit 2

Sizing
------

``make tables`` runs ngspice once a corner on one thread each (``python -m tiara.sizing.gmid``) and writes ``build/gmid``. For each of the fifteen locked process and temperature corners it sweeps one two-finger device of each drawn finger size (the pair's 4/3, the sinks' 4/4, the load's 8/4, 10/4 and 12/4, and M6's 2.5/1) over the gate, drain and bulk voltages, and keeps the current, gm, gds, gmb, the charge derivatives, the junction capacitances and the threshold of one finger. The resistor and MiM units are measured at every corner with typical, low and high passives. ``build/gmid/summary.csv`` lists VGS, current density, gm/Id, gds/Id and gate capacitance against the inversion level. A run that fails, a missing file or a garbled table stops the sizing with the file's name.

``make sizing`` runs ``python -m tiara.sizing opamp_nmos`` and rewrites ``cells/opamp_nmos.toml``, and ``make cells`` then refreshes the schematic. The command prints its progress and these tables:

.. list-table::
   :header-rows: 1

   * - Table
     - Holds
   * - Sizes
     - every device with its size and the fingers or units it is drawn as
   * - Predicted figures
     - total, gm1, gm6, GB, p2/GB, phase margin, DC gain, VSG3, VSG6, VDS1 and VDS5 at the worst grid point with the point, the systematic offset and the predicted offset sigma, at each locked corner
   * - Placement
     - T_min, T_max, the corner that sets T_max, the design's total, and each crossing with its ratio, total, GB, phase margin and state
   * - Doubled tail
     - the total at each locked corner with the M5 to M8 ratio doubled

It exits 0 when the design passes every refusal check, 1 when no size does (it then prints the size with the largest least margin and each check that it misses), and 2 on bad input: a target of zero or below, a missing table folder, or a missing or garbled table.

For one tt_room total the sizes are set in this order. Rref sets the total, with the M5 to M8 ratio of 3 and an M7 ratio of 10 or 11. The pair (12 to 18 fingers, W/L 16 to 24) and the load mirror (16, 20 or 24 um at L = 4) are chosen together for the largest least margin of VSG3, VDS1 and VDS5. M6 is the widest of 6 to 10 fingers that keeps VSG6 at 5 UT and the gain at 61 dB or more at every locked corner, because a wider M6 raises p2 at the cold corners where p2/GB binds and lowers VSD4 at the hot fast ones. Cc is the largest 9-unit MiM that keeps the predicted unity-gain frequency at the design margin, and Rz is (1/gm6)(1 + CL/Cc) at tt_room, which puts the zero on the second pole.

.. list-table:: Refusal checks, at every locked corner
   :header-rows: 1

   * - Check
     - Limit
   * - p2 / GB, p2 = gm6 Cc / (2 pi (C1 Cc + C1 CL' + Cc CL')), GB the predicted unity-gain frequency
     - 1.2 or more
   * - VDS1 and VDS5 at the worst of the 35 grid points
     - 80 mV or more
   * - VSG3 and VSG6 without a shift
     - 5 UT or more
   * - total supply current
     - 8 uA or less

C1 is the gate of M6 with the drains of M2 and M4, and CL' is the load with the drains of M6 and M7 and the gate of M1. The grid points move each gate by its shift as the tid bench does, an nfet's inner gate dVn below its node and a pfet's dVp above it. While the total is scanned, VDS1 and VDS5 are taken at the grid's two extreme points (-100 mV with +100 mV, and +50 mV with no pfet shift), and the design point is checked on all 35.

The design margins are a unity-gain frequency of 1.1 MHz, a phase margin of 60 deg and a DC gain of 61 dB at every locked corner. The gain margin is 1 dB over the row, which covers the 0.7 dB that the model reads below ngspice at fs_hot, where the gain is least. The rows at the crossings are 1 MHz and 55 deg.

Design point
------------

The loop model broke the loop by voltage injection alone until commit e07d438. On the double-injection loop gain the committed sizes of before (9 units of 9.6 x 9.6, 55.8 kohm) read 1.124 MHz and 65.8 deg at fs_hot instead of 1.106 MHz and 68.6 deg, so the largest Cc that holds 1.1 MHz grew to 9 units of 9.7 x 9.7 (1.746 pF) and Rz fell to 55.0 kohm. T_min, T_max, the design total and every other size stayed where they were.

The total is scanned from 5 to 8 uA in 0.1 uA steps and refined in 0.02 uA steps, each total sized twice: once with Cc for the locked corners alone, and once with the smaller Cc that also holds 1 MHz at every crossing. The second-stage ratio, the pair and the load are chosen once at 7.0 uA for the scan (11 Iref, 14 fingers and 20 um), and the pair and load are chosen again at the design point.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
     - What sets it
   * - T_min
     - 7.060 uA
     - p2/GB at ff_cold, which reads 1.173 at 7.04 uA. No total up to 8 uA meets the crossing rows, because the Cc that holds 1 MHz at the slow and hot crossings at 1.08 V takes p2/GB to 0.87 to 0.99, so T_min is taken on the locked corners alone.
   * - T_max
     - 7.081 uA
     - fs_hot at 1.32 V with the section's resistance, ratio 1.130. The 25 crossings whose ratio takes T_min over 8 uA are left out.
   * - design total
     - 7.071 uA at tt_room
     - the geometric mean of T_min and T_max
   * - least margins
     - p2/GB 1.203 at ff_cold (+0.2 %), DC gain 61.05 dB at fs_hot (+0.1 %), GB 1.105 MHz at fs_hot (+0.4 %), total 7.521 uA at sf_hot (+6.0 %)
     - the design sits between the second pole at the cold corners and the current at 1.32 V

.. list-table:: Predicted figures at the locked corners (VDS1 and VDS5 at the worst grid point)
   :header-rows: 1

   * - Corner
     - Total (uA)
     - GB (MHz)
     - p2/GB
     - PM (deg)
     - Gain (dB)
     - VSG3 (mV)
     - VSG6 (mV)
     - VDS1 (mV)
     - VDS5 (mV)
   * - tt_cold
     - 6.762
     - 1.694
     - 1.231
     - 72.4
     - 69.6
     - 617
     - 624
     - 244
     - 111
   * - tt_room
     - 7.070
     - 1.457
     - 1.284
     - 69.7
     - 70.4
     - 497
     - 504
     - 316
     - 159
   * - tt_hot
     - 7.266
     - 1.216
     - 1.364
     - 67.8
     - 69.5
     - 327
     - 341
     - 420
     - 225
   * - ss_cold
     - 6.759
     - 1.674
     - 1.266
     - 72.3
     - 69.4
     - 698
     - 711
     - 181
     - 94
   * - ss_room
     - 7.086
     - 1.473
     - 1.292
     - 69.5
     - 70.4
     - 577
     - 591
     - 253
     - 142
   * - ss_hot
     - 7.299
     - 1.220
     - 1.384
     - 67.7
     - 70.6
     - 408
     - 428
     - 357
     - 208
   * - ff_cold
     - 6.749
     - 1.696
     - 1.203
     - 72.3
     - 69.7
     - 537
     - 537
     - 307
     - 129
   * - ff_room
     - 7.041
     - 1.476
     - 1.240
     - 69.5
     - 70.2
     - 416
     - 418
     - 379
     - 177
   * - ff_hot
     - 7.222
     - 1.193
     - 1.363
     - 68.2
     - 65.4
     - 247
     - 254
     - 483
     - 243
   * - sf_cold
     - 7.046
     - 1.827
     - 1.218
     - 74.7
     - 68.8
     - 754
     - 768
     - 88
     - 132
   * - sf_room
     - 7.342
     - 1.581
     - 1.264
     - 71.9
     - 70.1
     - 633
     - 648
     - 160
     - 180
   * - sf_hot
     - 7.521
     - 1.291
     - 1.368
     - 70.1
     - 70.6
     - 463
     - 484
     - 263
     - 246
   * - fs_cold
     - 6.477
     - 1.538
     - 1.247
     - 69.3
     - 69.8
     - 476
     - 476
     - 405
     - 91
   * - fs_room
     - 6.800
     - 1.369
     - 1.262
     - 66.5
     - 69.8
     - 356
     - 357
     - 478
     - 139
   * - fs_hot
     - 7.013
     - 1.105
     - 1.397
     - 66.2
     - 61.0
     - 188
     - 194
     - 581
     - 205

VDS1 is least at -100 mV with +100 mV and VDS5 at +50 mV at every corner. ``tests/test_sizing_design.py`` runs the schematic with a gate-series source on every fet at the two headroom points of the plan. At fs_cold with +50 mV the predicted VDS5 is 91.9 mV and ngspice reads 91.9 mV. At sf_cold with -100 and +100 mV the predicted VDS1 is 88.1 mV and ngspice reads 88.5 mV.

Crossings and the doubled tail
------------------------------

The sizing predicts the crossings of the plan at the design point, and ``make crossings`` runs them. The runs and what was done where a row missed are on their own page (Corner crossings of opamp_nmos). In short, ten of forty crossings hold every row. The slow and hot crossings at 1.08 V read GB of 0.752 to 0.873 MHz, and the crossings at 1.32 V and ss at 27 C with low resistance read totals over 8 uA. With the simulated GB fed back, the design point moves from 7.071 to 7.306 uA.

With the M5 to M8 ratio doubled the sizing predicts 7.643 uA at fs_cold, 7.979 to 7.991 uA at tt_cold, ss_cold and ff_cold, and 8.067 to 8.966 uA at the other eleven locked corners, highest at sf_hot. In signoff's run of the tail_double fault ss_cold reads 8.038 uA, so the supply_current row catches it at twelve corners (see Faults), and the tail_current row at all fifteen.
