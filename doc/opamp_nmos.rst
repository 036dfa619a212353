NMOS-input op-amp
=================

opamp_nmos is a two-stage Miller op-amp for a 1.2 V supply and a 5 pF load. An nfet_01v8_lvt pair (M1, M2) drives a pfet_01v8_lvt mirror (M3, M4), a pfet common-source stage (M6) drives the output, and Cc in series with Rz closes the Miller loop between the first-stage output and OUT. The block biases itself: Rref feeds the diode M8 from VDD, and the tail M5 and the output sink M7 mirror M8. There is no bias pin and no power-down.

The schematic is ``cells/opamp_nmos.spice``. It is written by ``tiara.sizing.schematic`` from the sizes in ``cells/opamp_nmos.toml``. Every transistor is one kit instance a finger, at the finger's W with nf = 1 (``XM1_1`` to ``XM1_14`` and so on), as Magic extracts the layout, and every passive one instance a unit, as the pair, mirror, fet, mim and resistor generators draw them. You instantiate it as any subcircuit::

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
     - 8/4, 24/4, 96/4
     - ``mirror`` 1:3:12, units of two 4/4 fingers
   * - Cc
     - Miller capacitor
     - cap_mim_m3_1
     - 1.607 pF by the kit's model, 1.687 pF extracted
     - ``mim``, 9 units of 9.3 x 9.3, top plate on the Rz side
   * - Rz
     - nulling resistor
     - res_high_po_0p35
     - 53.4 kohm
     - ``resistor``, 4 units of 12.46
   * - Rref
     - bias reference
     - res_high_po_0p35
     - 1.670 Mohm
     - ``resistor``, 40 units of 40.995

Values of Cc, Rz and Rref are at tt and 27 C. Extracted Cc adds the capacitance that Magic puts between the plates of the array (79.7 fF, see Parasitic budget). The sizing figures on this page come from ``python -m tiara.sizing opamp_nmos`` at commit 7cf0628, on the tables that ``python -m tiara.sizing.gmid`` and the parts that ``python -m tiara.sizing.parts`` made at that commit, unless a row names another run.

Operating point at tt_room
--------------------------

The predicted column is the sizing's operating point. Both columns are of the schematic, without the parasitic budget. The ngspice column is the schematic in a unity-gain follower at vcm = 0.6 V with the kit's models, as ``tests/test_sizing_design.py`` runs it in ``make test`` at commit 700ad92 (ngspice 45). Its loop is measured by double injection, as the ac testbench measures it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Predicted
     - ngspice
   * - total supply current (uA)
     - 7.436
     - 7.435
   * - tail current, M5 (uA)
     - 1.320
     - 1.320
   * - gm1 (uS)
     - 17.55
     - 17.52
   * - gm6 (uS)
     - 74.17
     - 74.16
   * - VSG3 (mV)
     - 495.6
     - 495.6
   * - VSG6 (mV)
     - 509.8
     - 509.8
   * - DC gain at 1 Hz (dB)
     - 70.29
     - 70.30
   * - unity-gain frequency (MHz)
     - 1.528
     - 1.497
   * - phase margin (deg)
     - 67.4
     - 66.5

The sizing's model of the loop is a nodal analysis of the follower at each frequency, with every transistor's gm, gmb, gds and the nine charge derivatives of BSIM4 (so the drain and source take their shares of the gate charge), the diffusion junctions on each node, and Cc and Rz. The sizing adds the parasitic budget to it (see Parasitic budget). It breaks the loop at INN by the same double injection as the ac testbench. ``tests/test_sizing_design.py`` compares it without the budget with ngspice on the schematic at the fifteen locked corners (``make test`` at commit 700ad92). The total agrees within 0.04 percent, the unity-gain frequency reads 2.1 to 5.6 percent high (highest at the cold corners), the phase margin 0.5 to 1.0 deg high, and the DC gain within 0.2 dB except at ff_hot, where it reads 1.32 dB low. The predicted against simulated table below sets the prediction against signoff's own runs.

Sign-off
--------

``signoff run signoff/opamp_nmos.toml`` signs off the op-amp. It runs drc, lvs and pex on the layout (see Layout below), and judges every row twice: as ROW on the extracted layout and as ROW/schematic on ``cells/opamp_nmos.spice``. ``make`` and ``.ci/run`` run it after the primitives. It has five testbenches: ac, bias, tran (see Transient testbench below), tid (see Threshold-shift grid below) and offset (see Input offset below).

The ac testbench (``benches/ac.sp``) holds the op-amp as a unity-gain follower at vcm with CL = cload, and runs one ngspice process a corner. It breaks the loop at INN by Middlebrook's double injection. A zero-volt source in the feedback wire injects a voltage in one AC run, which gives Tv = -v(OUT)/v(INN). An AC current into INN in a second run splits into the current on into OUT and the current into the gate of M1, and their ratio is Ti. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). A voltage injection alone is not enough here, because the gate of the pair is a finite load against the output impedance of the second stage near the crossing. A copy of the testbench that prints Tv in place of T, run through ``signoff sim`` on the schematic of commit e07d438 (the sizes before the layout-aware sizing), reads 1.400 MHz and 72.1 deg at tt_room, where T gives 1.426 MHz and 68.7 deg. Over the fifteen locked corners it reads the phase margin 2.9 to 3.9 deg high and the unity-gain frequency 1.7 to 2.0 percent low, so the error is on the optimistic side of the phase margin row.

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

The bias testbench is a command (``python3 -m tiara.benches.bias``, with the deck template ``benches/bias.sp.j2``). It prints tail_current, the drain current of M5 in uA, at the operating point of the same follower. It reads the netlist that signoff gives it through the project's netlist reader and finds the fingers of M5 by their nets, never by an instance name, because extraction renumbers the devices. A finger of M5 is an nfet with its gate on BIAS and its drain and source on TAIL and VSS in either order, each net taken by its base name (the part before ``__``, since an rc extraction splits a net into pieces). A zero-volt source is put in series with the TAIL side of each finger, so each reading is the current into the finger from TAIL whatever order the card lists drain and source in, and the bench prints their sum. It exits non-zero when no finger matches, when the matched width differs from the width of M5 that the schematic writer draws from the sizes (the sum of its fingers, 24 um) by more than 2.5 nm (half the 5 nm drawing grid), when a sensor is not read back or carries no current from TAIL, and on any ngspice error.

The tail_current row is the project's own. Its window of 0.99 to 1.66 uA is the tail current that ``python -m tiara.sizing opamp_nmos`` predicts at the locked corners (1.168 to 1.438 uA, at commit 7cf0628), widened by 15 percent. That margin holds the 3-sigma mismatch of the M8 to M5 mirror (about 10 percent) and the model's 0.1 percent against ngspice, and a doubled tail ratio still reads 2.337 uA or more, far above the top. The command prints the window and fails if a doubled tail at the corner of least current would stay inside it.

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

``tests/test_loop_break.py`` sets the ac testbench against two plain ngspice decks of the committed schematic with the kit's models (``make test`` at commit 700ad92). A double-injection deck written apart from the testbench reads the same unity-gain frequency and phase margin at tt_room (1.4974 MHz and 66.451 deg) and at fs_hot (1.1303 MHz and 63.194 deg), within the allowed 1 percent and 0.5 deg. A loop opened for AC by a 1 TH inductor in the feedback wire, driven at INN through a 1 F capacitor, with a replica of the op-amp whose input hangs the pair's gate back on OUT, reads 66.467 deg at tt_room, within 1 deg of the testbench. Without the replica the inductor also takes the gate off OUT, and the phase margin reads 68.380 deg, 1.929 deg high.

Results at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from ``signoff run signoff/opamp_nmos.toml`` at commit 7cf0628, whose schematic is the one committed. Every row passes on the schematic at all fifteen corners. The tail current is the bias testbench's and the rest are the ac testbench's. PSRR and noise are stretch rows, which gate nothing.

=======  ===========  =========  =========  ========  ========  =========  ===============
Corner   Supply (uA)  Tail (uA)  Gain (dB)  GB (MHz)  PM (deg)  PSRR (dB)  Noise (nV/rtHz)
=======  ===========  =========  =========  ========  ========  =========  ===============
tt_cold  7.113        1.232      69.5       1.685     69.5      65.8       46.4
tt_room  7.435        1.320      70.3       1.497     66.5      65.1       56.7
tt_hot   7.640        1.384      69.7       1.238     64.9      63.6       74.1
ss_cold  7.109        1.225      69.3       1.671     69.6      65.6       46.6
ss_room  7.450        1.318      70.3       1.494     66.5      65.0       56.9
ss_hot   7.672        1.387      70.5       1.243     64.8      63.6       74.3
ff_cold  7.103        1.236      69.5       1.690     69.2      65.8       46.2
ff_room  7.408        1.319      70.1       1.494     66.3      65.2       56.5
ff_hot   7.595        1.379      67.0       1.225     65.0      63.4       73.7
sf_cold  7.416        1.292      68.8       1.821     71.7      65.2       45.3
sf_room  7.725        1.378      70.0       1.609     68.7      65.1       55.6
sf_hot   7.911        1.438      70.6       1.320     66.9      63.8       73.0
fs_cold  6.811        1.171      69.7       1.545     66.5      65.5       47.2
fs_room  7.147        1.263      69.8       1.384     63.6      64.9       57.6
fs_hot   7.371        1.331      61.9       1.130     63.2      62.6       74.7
=======  ===========  =========  =========  ========  ========  =========  ===============

The least margins are at fs_hot, with 61.9 dB of gain against 60 dB, 1.130 MHz against 1 MHz and 63.2 deg against 55 deg. The highest total is 7.911 uA at sf_hot, against 8 uA. The schematic carries no wiring, so these unity-gain frequencies are above what the layout will give. The sizing predicts 1.102 MHz at fs_hot with the parasitic budget, and a plain ngspice deck of the schematic with the same capacitances reads 1.062 MHz there (see Parasitic budget).

.. figure:: opamp_nmos_bode.png
   :alt: Loop gain and phase of the follower at tt_room and fs_hot

   Loop gain T of the follower at tt_room and at fs_hot, the corner of least gain, GB and phase margin (``make bode`` at commit 5e5093d).

The loop falls through the crossing and keeps falling, to -37 dB at 100 MHz and -52 dB at 1 GHz at tt_room. A voltage injection alone levelled off near -21 dB above about 10 MHz, where the injected volt divides between CL and the gate of M1. Double injection carries that gate on OUT, as it is in the follower.

Transient testbench
~~~~~~~~~~~~~~~~~~~

The tran testbench (``benches/tran.sp``) holds two copies of the op-amp with CL = cload each: the same follower as the ac testbench, and an inverting amplifier of unity gain with R1 = R2 = 1 Mohm, INP at vcm and the input sine fed through R1 to INN. It is the feedback circuit in which the thesis studied (Total ionizing dose effects on operational amplifiers and their basic building blocks, sections 5.2 and 5.5) measures distortion, with 1 Mohm in place of its 100 kohm. With 100 kohm the output sink carries the feedback current, and the op-amp misses the 1 percent row at fs_hot. Both inputs stay at the common mode, and only the output swings. One ngspice process runs two transients: the step on the follower, while the inverting circuit sits at vcm, and the sine on both circuits at once, since they share only ideal sources. Until commit 6e380be the deck ran each sine alone and held the step for 100 us; on the dual's extracted layout at sf_cold and ss_cold both decks give the same ten printed figures to four digits, and the new one took 26 s against 70 s (ngspice on one thread, four runs at once). The post script (``python3 -m tiara.benches.waveform``) reads the waveforms that the runs write into the run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Circuit and stimulus
     - Taken as
     - Unit
   * - thd
     - inverting, 0.4 V peak sine at 10 kHz around vcm, three periods from the operating point
     - harmonics 2 to 6 against the fundamental, over the last two periods
     - %
   * - thd_follower
     - follower, the same sine, so the input common mode swings from 0.2 to 1.0 V
     - as thd
     - %
   * - slew_rate
     - follower, input step from vcm - 0.2 V to vcm + 0.2 V at 5 us and back at 45 us
     - 10 to 90 percent of the output's own swing, slower edge
     - V/us
   * - settling_time
     - follower, the same steps
     - from the input step until the output stays within 0.1 percent of its swing around its final level, slower edge
     - us

The sine run lasts three periods, one to settle and the two that the script reads, to save CI time. With five periods (commit e2ab890) and with three, ``signoff sim signoff/opamp_nmos.toml tran --corner tt_room,fs_cold,sf_cold --schematic -j 1`` printed every figure the same to its five printed digits, in 64 s and 46 s on one core.

The script also prints each edge's figures (slew_rise, slew_fall, settling_rise, settling_fall). It exits non-zero, which voids the run, when a waveform file is missing or garbled or its columns are not the circuit's, when an input is not the deck's sine or step within 1 percent, when the follower's output moves by less than half the input, when an edge settles in the last fifth of its 40 us window, where settling is not decided, and when the inverting circuit's output fundamental is not the inverted input within 1 percent in size and 10 deg in phase. The script prints what this check saw as inverting_gain and inverting_lag, the degrees by which the output lags the inverted input. On the schematic they read 0.9971 to 0.9991 and 0.62 to 0.91 deg over the fifteen corners (``signoff run`` at commit 7cf0628).

The figures are from ``signoff run signoff/opamp_nmos.toml`` at commit 7cf0628. All four are stretch rows, which gate nothing. slew_rate and settling_time have no limit.

=======  =======  ================  ================  =============  ======================
Corner   thd (%)  thd_follower (%)  Slew rate (V/us)  Settling (us)  Rising edge (V/us, us)
=======  =======  ================  ================  =============  ======================
tt_cold  0.0111   7.723             0.640             1.978          0.714, 0.775
tt_room  0.0167   2.429             0.670             1.418          0.704, 0.844
tt_hot   0.0288   0.292             0.672             1.422          0.674, 0.945
ss_cold  0.0105   9.448             0.632             2.675          0.725, 0.784
ss_room  0.0156   3.667             0.668             1.577          0.717, 0.839
ss_hot   0.0268   0.437             0.680             1.443          0.683, 0.936
ff_cold  0.0120   6.057             0.645             1.562          0.704, 0.774
ff_room  0.0180   1.467             0.669             1.326          0.692, 0.853
ff_hot   0.0314   0.248             0.635             1.407          0.664, 0.959
sf_cold  0.0104   10.454            0.699             1.277          0.753, 0.724
sf_room  0.0150   3.470             0.715             1.123          0.734, 0.780
sf_hot   0.0252   0.306             0.701             1.271          0.701, 0.895
fs_cold  0.0128   10.028            0.586             3.117          0.690, 0.858
fs_room  0.0195   4.086             0.621             1.765          0.682, 0.895
fs_hot   0.0353   2.146             0.543             1.581          0.645, 1.010
=======  =======  ================  ================  =============  ======================

thd meets its 1 percent row at every corner, 0.0104 to 0.0353 percent. It is highest when hot, where the unity-gain frequency, and with it the loop gain at the harmonics, is lowest.

thd_follower misses the same limit at 11 of 15 corners, worst at the cold corners (10.5 percent at sf_cold). The follower's sine takes the input from 0.2 to 1.0 V. The tail source needs the input above VGS1 plus its own saturation voltage, and the load needs it below the pair's drains plus VT1, which leaves the NMOS pair about 0.5 to 0.85 V at 1.2 V. This is finding 8 of the design review. The range is narrowest when cold, where the thresholds are highest. The design has no rail-to-rail input, so the miss stays listed under ``stretch:opamp_nmos:thd_follower`` in ``signoff/pending``.

The falling edge is the slower one in both step figures at every corner but sf_hot, where the rising edge slews 2.4 percent slower and the falling edge still settles later. It ends at vcm - 0.2 V = 0.4 V, where the tail source has the least headroom. The rising slew rate is near the tail current over Cc, 1.320 uA / 1.607 pF = 0.82 V/us at tt_room (0.704 V/us simulated), less the rounding of the last part of the swing that the 10 to 90 percent window takes in.

``tests/test_waveform.py`` checks the arithmetic on waveforms of known form, written at uneven time steps as ngspice writes them. A 1 percent third harmonic reads 1.000 percent, the sixth harmonic counts and the seventh does not, and a ramp of 1 V/us and ramps that end in exponential tails read their hand slew rate and settling time within 1 percent, with the slower edge picked whichever edge it is. thd and thd_follower are each read from their own run, with 1 and 3 percent in either order, and an inverting output of 0.991 or 1.009 times the input or 9.5 deg off passes, where 0.989, 1.011 or 10.5 deg fails, as does a follower's output.

``tests/test_tran_bench.py`` runs the testbench deck and the script on a kit-free op-amp with a clipped transconductor (``tests/cases/tran_macromodel.spice``), which slews at I/C until its error falls to I/gm and then settles with tau = C/gm. With 1 uA one way and 0.6 uA the other it reads 0.5686 and 0.3698 V/us against 0.5688 and 0.3700 V/us by hand, and 1.362 and 1.707 us against 1.363 and 1.708 us. The same op-amp with an input offset of 0.01 /V2 times the cube of its output holds the output on a known cubic of the input, and the inverting circuit reads 0.08060 percent against 0.08064 percent by hand, the follower 0.04017 percent against 0.04018 percent. Two deliberate-bug patches make a copy of the bench take thd from the follower: the post script reading the follower's file fails on the phase check, and the deck writing the follower's nodes fails on the columns. On the schematic at tt_room, ngspice's own ``fourier`` over the last period of the inverting run reads 0.01648 percent, the same as the post script to four digits, and on a sine with 1 percent third and 0.5 percent fifth harmonic the two read 1.11802 and 1.11803 percent. These figures are from ``make test`` at commit 1766c78.

Threshold-shift grid
~~~~~~~~~~~~~~~~~~~~

Total ionizing dose moves the thresholds, so the op-amp must keep a unity-gain frequency of 0.5 MHz and a DC gain of 50 dB at every point of a grid of shifts at every corner. The grid moves every nfet threshold by tid_n_low to tid_n_high (-100 to +50 mV) and every pfet threshold magnitude by 0 to tid_p_high (+100 mV), tid_step (25 mV) apart, which gives 35 points. The tid testbench takes these four values from the corner's parameters.

The testbench is a command (``python3 -m tiara.benches.tid``, with the deck template ``benches/tid.sp.j2``). It reads the netlist that signoff gives it through the project's netlist reader and puts a voltage source in series with the gate of every fet, so that an nfet's gate sees Vg - dVn and a pfet's gate sees Vg + dVp (the method of the Threshold-shift method page). It then writes one ngspice deck for the corner that steps through the 35 points with ``alter`` on those sources. At each point it runs the operating point of the same follower as the ac testbench and the same two AC runs of double injection at INN, and it reads the operating data below from M1, M2, M4, M5, M6 and M7, found by their nets as the bias testbench finds M5. It prints the least unity-gain frequency and the least DC gain over the grid, and grid_points, the count of points that were fully measured.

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
   * - gds2, gds4, gds6, gds7
     - sum of the output conductance over the fingers of M2, M4, M6 and M7
     - nS

ngspice exits 0 when an ``alter`` names no device, when a measure fails and when an operating point is lost, so the testbench checks its own run. It exits non-zero when it inserted no source, or a different number of sources of either fet type than there are fets of that type, when the value of a source read back at a point is more than 1 mV from the grid's value, or the voltage across it is not that value in the sense above, when the log holds an ngspice error, a failed measure or a failed operating point, and when a point was measured in part. It also exits non-zero when a device's fingers do not add up to the width that the schematic writer draws from the sizes. A point the deck never reached is left out of grid_points, so that the tid_grid_points row fails. Each run writes ``tid_points.csv`` and ``tid.json`` (the run's seconds) in its run folder, and ``.ci/run`` prints the minutes of the fifteen runs, summed, among its stage times.

``make tid`` runs the testbench at every corner through ``signoff sim`` and rewrites ``doc/opamp_nmos_tid_table.rst``, ``doc/opamp_nmos_tid.png`` and ``doc/opamp_nmos_tid_points.csv`` (every point of the two worst corners, with the output conductances) with ``python -m tiara.views.tid_map``. The table below is that file, from the run at commit 012638b, whose figures equal those of the run at commit 7cf0628 to the printed digits. ``signoff run signoff/opamp_nmos.toml`` at commit 7cf0628 gives the same least figures: tid_unity_gain_freq/schematic 1.04462 MHz at fs_hot, tid_dc_gain/schematic 54.685 dB at sf_cold, and tid_grid_points/schematic 35 at every corner, so the three rows pass on the schematic at all fifteen corners.

.. include:: opamp_nmos_tid_table.rst

.. figure:: opamp_nmos_tid.png
   :alt: Unity-gain frequency over the grid at fs_hot and DC gain over the grid at sf_cold

   Unity-gain frequency over the grid at fs_hot and DC gain over the grid at sf_cold, the worst point of each outlined (``make tid`` at commit 012638b).

The unity-gain frequency is least at nfet +50 mV at every corner. That shift lowers VGS8 and with it Iref, which every current of the block mirrors, so gm1 falls with it (14.13 to 13.15 uS at fs_hot). At a fixed nfet shift the pfet shift moves it by under 3 percent, except at sf_cold (11 percent). The DC gain is least at nfet -100 mV at the five cold corners, at tt_room, ss_room, ff_room, sf_room and fs_room, and at ss_hot and sf_hot, with pfet +100 mV at all of them but ff_room, fs_room and ss_hot. That is the combined case of the plan's headroom table: the tail node rises and the first-stage output falls, and VDS1 comes down to 88 mV at sf_cold, as the sizing's VDS1 check predicts for that point. At tt_hot, ff_hot and fs_hot the gain is least at nfet +50 mV with no pfet shift instead, the point of least current and lowest pfet threshold. The least VDS5 is 91 mV, at fs_cold. These figures are from the run of ``make tid`` at commit 7cf0628.

On the extracted layout the least gain point is the same, 54.71 dB at sf_cold with nfet -100 mV and pfet +100 mV, against 68.78 dB at the unshifted point. The Threshold-shift study page splits that change by mechanism: the first stage's output conductance gives -15.62 dB of the -14.07 dB, nearly all of it through gds2 as VDS1 falls from 274 to 88 mV, while the higher tail and second-stage currents add +2.56 dB, so the point is one of headroom. Past the grid the gain first falls under 50 dB at nfet -125 mV with pfet +100 mV (46.16 dB), and GB holds 0.5 MHz at every point from nfet -200 to +100 mV and pfet 0 to +200 mV at sf_cold and fs_hot (``make study`` at commit 8404c9f).

``tests/test_tid_grid.py`` runs the testbench at fs_hot (``make test`` at commit 700ad92). A second deck, in which a test function types a source in series with every gate of the schematic (72 sources, one a finger) and writes the shifts by hand, gives 1.04462 MHz and 61.4607 dB at the worst point (nfet +50 mV, pfet 0), the same as the testbench, and the same operating data within 0.01 mV and 0.1 percent. At the unshifted point both read 1.13033 MHz, which is the ac testbench's figure at fs_hot. The output conductances agree within 0.1 percent too (gds2 106.704 nS, gds4 310.352 nS, gds6 867.072 nS and gds7 660.425 nS at the worst point), and at the unshifted point the gain typed out from them, gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7), is 62.00 dB against the 61.87 dB of the loop (``make test`` at commit 209011a). A copy of the schematic with the fingers of M1, M2, M4, M5, M6 and M7 on separate net pieces, every second finger listed source first, reads the same as the copy listed drain first, within 0.1 mV and 0.1 percent. The extracted layout of ``make build`` lists 7 of the 14 fingers of M1, 7 of the 14 of M2, 1 of the 2 of M4, 3 of the 6 of M5, 4 of the 8 of M6 and 12 of the 24 of M7 source first. ``test_extracted_layout_with_swapped_fingers`` turns drain and source of all 68 read fingers, runs four grid points at fs_hot on both netlists, and requires the bench to count the turned fingers as the complement of Magic's and to read the same VDS1 and VDS5 within 0.1 mV and the same currents, gm, gds, GB and gain within 0.1 percent (run at commit 209011a). A netlist in which the gates of M7 are moved off BIAS fails, because the bench cannot find M7. Deliberate-bug patches in ``tests/faults`` are applied to a copy of the project, and each run fails:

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

The configuration plants six faults, each in a copy of the project. Two are of the layout. out_short is a patch to ``tiara/layout/opamp.py`` that straps OUT to the gate of M6 on met1, and ``python3 -m tiara.build --out build opamp_nmos`` draws the copy's layout again. guard_removed deletes the tap of the ring of M6 from the built op-amp with ``tests/faults/remove_guard.py --cell opamp_nmos_stage`` and runs the layout check (see Layout check below). The other four patch the sizes in ``cells/opamp_nmos.toml`` or the pair generator, which both views read, so their build draws the schematic and the layout again (``make schematic build``) and they are judged on the extracted layout. input_w_half turns every second finger of M2 off by tying its gate to its source, and lists those fingers as a device of their own, so that LVS still matches. The figures are from ``signoff run signoff/opamp_nmos.toml`` at commit ca1ddfe, where the faults check took 26 s. tail_double is caught through the bias testbench, which finds the doubled M5 at its doubled width, because the expected width follows the sizes.

.. list-table::
   :header-rows: 1

   * - Fault
     - Deliberate bug
     - Caught by
     - Figure under the fault
   * - out_short
     - a met1 strap from the drain bar of M6 (OUT) to its gate pad (OUT1)
     - lvs
     - 9 nets in the layout against 10 in the schematic, OUT1 unmatched
   * - guard_removed
     - the ring of M6 deleted from the built layout
     - the layout check
     - "guard ring missing" around each of the 8 fingers of M6
   * - cc_third
     - Cc of 3 units instead of 9
     - phase_margin
     - 19.2 (fs_room) to 24.4 deg at every corner
   * - tail_double
     - M5 of 6 units instead of 3
     - tail_current
     - 2.315 to 2.858 uA at every corner
   * - tail_double_supply
     - the same patch
     - supply_current
     - 7.942 to 9.318 uA (sf_hot), over 8 uA at fourteen corners
   * - input_w_half
     - M2, the device on INP, with 7 of its 14 fingers on
     - input_offset
     - -30.929 to -22.967 mV (mean minus and plus three sigma of 40 samples at tt_room). For the same current the half-width device needs n UT ln 2 more gate voltage in weak inversion, about 25 mV with n = 1.4, so OUT settles that far below INP.

Predicted against simulated
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make simulated`` runs the ac and bias testbenches through ``signoff sim`` and then ``python -m tiara.sizing opamp_nmos --simulated``, which predicts the committed sizes at every locked corner and prints the predicted and simulated total, tail current, GB, phase margin and gain side by side. It exits 1 if the predicted GB differs from the simulated one by more than a factor of 1.10 at any corner, because the sizing keeps 10 percent of GB above the 1 MHz row, and a larger error could turn a predicted pass into a simulated miss. ``tests/test_sizing_compare.py`` runs it on a fresh ``signoff sim`` run and on a copy with one GB halved, which must fail. The comparison is of the schematic, so the prediction is made without the parasitic budget. In ``make simulated`` at commit 5e5093d the predicted GB is 1.021 to 1.056 times the simulated one, the total and the tail current agree within 0.25 percent, the phase margin reads 0.4 to 1.0 deg high, and the gain agrees within 0.2 dB except at ff_hot (1.4 dB low). Since the split into one instance a finger, the gm/Id tables and the schematic give the kit the same instance widths, and the totals agree within 0.04 percent, against 0.95 percent before (commit e07d438).

Input offset
~~~~~~~~~~~~

The offset testbench (``benches/offset.sp``) holds the op-amp as a unity-gain follower at vcm with CL = cload, runs an operating point, and prints input_offset = vout - vin in mV. Each run is one mismatch sample. signoff runs it on 40 fixed-seed samples at tt_room, as the locked row states, and judges the mean minus and plus three sigma against -8 to 8 mV. ``make mc`` runs 500 samples at each of the fifteen locked corners on the extracted layout and writes the table of the page Input offset of opamp_nmos over 500 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Sigma (mV)
   * - ``signoff run signoff/opamp_nmos.toml`` at commit 7cf0628, schematic, tt_room
     - 40
     - -3.610
     - +3.131
     - 1.124
   * - ``make compare`` at commit ba187d7, extracted layout, tt_room
     - 40
     - -3.561
     - +3.126
     - 1.114
   * - ``make mc`` at commit ba187d7, extracted layout, tt_room
     - 500
     - -3.335
     - +2.961
     - 1.049
   * - ``make mc`` at commit ba187d7, extracted layout, every corner
     - 500 each
     - -3.770 (sf_hot) or above
     - +3.074 (ff_cold) or below
     - 1.019 to 1.131

The sizing predicts the spread from the kit's threshold mismatch coefficients, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt (the plan's section Offset budget). A pair of W L per side has sigma(dVth) = sqrt(2) A / sqrt(W L): 0.595 mV for the 56/3 input pair and 1.722 mV for the 20/4 load mirror, whose part is referred to the input by gm3/gm1. The offset of the second stage is divided by the first stage's gain and left out. ``python -m tiara.sizing opamp_nmos --offset [VALUES]`` prints the two parts, their root sum of squares and the predicted systematic offset against the mean and sigma of an offset run, and exits 1 if a predicted sigma is more than a factor of 1.4 from the simulated one. Forty samples put the sample sigma within that factor of the true one in 995 draws of 1000, and a prediction off by a factor of 2 falls outside it. ``make offset`` runs it on the 40 samples of ``signoff sim``.

.. list-table:: Predicted against simulated spread
   :header-rows: 1

   * - Run
     - gm3/gm1
     - Predicted sigma (mV)
     - Simulated sigma (mV)
     - Predicted over simulated
     - Systematic, predicted against mean (mV)
   * - ``make offset`` at commit 5e5093d, 40 samples at tt_room
     - 0.572
     - 1.151
     - 1.123
     - 1.024
     - -0.162 against -0.240
   * - ``python -m tiara.sizing opamp_nmos --offset build/mc/opamp_nmos/spec/values.csv`` after ``make tables`` and ``make mc``, at commit ba187d7, 500 samples at every corner on the extracted layout
     - 0.537 (fs_room) to 0.621 (sf_hot)
     - 1.100 to 1.224
     - 1.019 to 1.131
     - 1.064 to 1.096
     - within 0.094 mV at every corner (0.094 mV at fs_hot, 0.032 mV or less elsewhere)

The load mirror gives about three quarters of the variance. With one kit instance a finger the 500-sample sigma is 6 to 7 percent under that of the schematic of whole devices (1.108 against 1.036 mV at tt_room, ``make mc`` on the schematic at commits e07d438 and 700ad92), so the prediction, which counts each device's whole area, reads 6 to 10 percent high. The extracted layout reads 1.049 mV at tt_room, 1.3 percent over the schematic's 1.036 mV, which is within the spread of 500 samples (about 3 percent). The 40 samples of sign-off at tt_room read a sigma of 1.114 mV on the extracted layout (``make compare`` at commit ba187d7), 6 percent over the 500-sample one, which is within the spread of 40 samples.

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

``make tables`` runs ngspice once a corner on one thread each (``python -m tiara.sizing.gmid``) and writes ``build/gmid``. For each of the fifteen locked process and temperature corners it sweeps one single-finger device (nf = 1) of each drawn finger size (the pair's 4/3, the sinks' 4/4, the load's 8/4, 10/4 and 12/4, and M6's 2.5/1, beside the PMOS-input dual's own fingers) over the gate, drain and bulk voltages, and keeps the current, gm, gds, gmb, the charge derivatives, the junction capacitances and the threshold of that finger. The resistor and MiM units are measured at every corner with typical, low and high passives. ``build/gmid/summary.csv`` lists VGS, current density, gm/Id, gds/Id and gate capacitance against the inversion level. A run that fails, a missing file or a garbled table stops the sizing with the file's name.

``make parts`` runs ``python -m tiara.sizing.parts opamp_nmos``. It draws each primitive instance of the op-amp (pair, load, stage, sinks, rz, cc and rref) at the committed sizes with the project's generators, writes its GDS and subcircuit under ``build/parts/opamp_nmos``, extracts it with ``signoff extract`` (Magic, ``parasitics = "rc"``) and writes ``capacitance.csv``: the capacitance of each part between each pair of the op-amp's nets, in fF, and ``sizes.toml``, the sizes that were drawn. Each piece of an rc-extracted net is taken by its base name. The inner nets of a resistor string are split half to each end of the string, and the p substrate that Magic leaves untied under an n-well part is VSS. It exits 1 on a missing or garbled extraction, on ports that are not the part's, and on an inner net of any other part.

``make sizing`` runs ``make tables`` and ``make parts``, then ``python -m tiara.sizing opamp_nmos --parts build/parts/opamp_nmos`` and rewrites ``cells/opamp_nmos.toml``. ``make schematic`` then rewrites the schematic. The command prints its progress and these tables:

.. list-table::
   :header-rows: 1

   * - Table
     - Holds
   * - Parasitic budget
     - every net with the primitives' capacitance and the routing allowance apart, and the capacitance between the MiM plates
   * - Sizes
     - every device with its size and the fingers or units it is drawn as; Cc by the kit's model and as extracted
   * - Predicted figures
     - total, gm1, gm6, GB, p2/GB, phase margin, DC gain, VSG3, VSG6, VDS1 and VDS5 at the worst grid point with the point, the systematic offset and the predicted offset sigma, at each locked corner
   * - Placement
     - T_min, T_max, the corner that sets T_max, the design's total, and each crossing with its ratio, total, GB, phase margin and state; when no total passes, the total it sized at and its least margin
   * - Doubled tail
     - the total at each locked corner with the M5 to M8 ratio doubled

It exits 0 when the design passes every refusal check and every design margin at the sizes that the parts were drawn at. It exits 1 when no size passes: it then writes the size with the largest least margin and prints each check and design margin that it misses, with the figure and the margin in percent. It also exits 1 when the sizes it chose differ from those of the parts, because the budget is then of another drawing; it names the sizes that moved, and ``make sizing`` is run again until they stay. It exits 2 on bad input: a target of zero or below, a missing table folder, a missing or garbled gm/Id table, or a missing or garbled capacitance table.

For one tt_room total and one second-stage ratio the sizes are set in this order. Rref sets the total, with the M5 to M8 ratio of 3 and the M7 ratio of 10, 11 or 12. The pair (12 to 18 fingers, W/L 16 to 24) and the load mirror (16, 20 or 24 um at L = 4) are chosen together for the largest least margin of VSG3, VDS1 and VDS5. M6 is the widest of 6 to 10 fingers that keeps VSG6 at 5 UT and the gain at 61 dB or more at every locked corner, because a wider M6 raises p2 at the cold corners where p2/GB binds and lowers VSD4 at the hot fast ones. Cc is the largest 9-unit MiM whose extracted capacitance keeps the predicted unity-gain frequency at the design margin, and Rz is (1/gm6)(1 + CL/Cc) at tt_room, which puts the zero on the second pole.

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

C1 is the gate of M6 with the drains of M2 and M4 and the budget on OUT1, but for its terms to OUT. CL' is the load with the drains of M6 and M7, the gate of M1 and the budget on OUT and INN. The Cc of p2 is the extracted Cc with the budget from OUT1 and from CZ to OUT. The grid points move each gate by its shift as the tid bench does, an nfet's inner gate dVn below its node and a pfet's dVp above it. While the total is scanned, VDS1 and VDS5 are taken at the grid's two extreme points (-100 mV with +100 mV, and +50 mV with no pfet shift), and the design point is checked on all 35.

The design margins are a unity-gain frequency of 1.1 MHz, a phase margin of 60 deg and a DC gain of 61 dB at every locked corner, all on the loop model with the parasitic budget. The gain margin is 1 dB over the row, which covers the 0.14 dB that the model reads below ngspice at fs_hot, where the gain is least. The rows at the crossings are 1 MHz and 55 deg.

Device split
------------

Magic extracts one instance a finger, at the finger's width, and the kit scales each corner's threshold shift by the instance's own w. The schematic therefore gives every transistor as one kit instance a finger at nf = 1, and the gm/Id tables are made of single fingers in the same way (the plan's Device split section, and finding 23 of the design review). Before, the schematic gave each device as one instance with its whole W and nf (M6 as W = 20, nf = 8) and the tables were made of two-finger devices.

At the sizes of commit e07d438 the split moved the schematic as below, which ``signoff sim signoff/opamp_nmos.toml ac bias --schematic`` at commit 0b79118 reads against ``signoff run signoff/opamp_nmos.toml`` at commit e07d438. The other thirteen corners moved less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Before the split
     - One instance a finger
   * - fs_hot
     - dc_gain
     - 61.7 dB
     - 61.14 dB
   * - fs_hot
     - unity_gain_freq
     - 1.079 MHz
     - 1.067 MHz
   * - fs_hot
     - supply_current
     - 7.061 uA
     - 7.010 uA
   * - fs_hot
     - tail_current
     - 1.360 uA
     - 1.352 uA
   * - sf_hot
     - supply_current
     - 7.471 uA
     - 7.524 uA
   * - sf_hot
     - tail_current
     - 1.451 uA
     - 1.460 uA
   * - sf_hot
     - unity_gain_freq
     - 1.245 MHz
     - 1.255 MHz

The largest move is at fs_hot, where M6, at 2.5 um a finger, takes about 7 mV more of the fs corner's threshold shift as eight instances than as one instance of 20 um (finding 23). With the tables of single fingers the sizing model now agrees with ngspice on the total within 0.04 percent at every corner, where it read up to 0.95 percent apart before. LVS merges the fingers on both sides.

Parasitic budget
----------------

The sizing carries the layout's capacitance in its loop model before any wire of the op-amp is drawn (the plan's Parasitic budget section, findings 21 and 22 of the design review). Each net's budget has two parts: the primitives' own capacitance from ``make parts``, which the generators fix, and a routing allowance from the floorplan, which is the layout's to meet. The table is the one that ``make sizing`` printed at commit bb06639, with the parts drawn at the committed sizes and the bias mirror in two rows (see Layout). The two-row mirror moved TAIL from 47.2 to 48.7 fF, BIAS from 83.3 to 67.1 fF and OUT from 134.2 to 137.6 fF against the one-row mirror of commit 7cf0628. The sizing chose the same sizes again, and every check and design margin still holds.

.. list-table::
   :header-rows: 1

   * - Net
     - Primitives (fF)
     - Routing allowance (fF)
     - Budget (fF)
   * - OUT1
     - 36.5
     - 15
     - 51.5
   * - N1
     - 41.2
     - 15
     - 56.2
   * - INP
     - 34.2
     - 10
     - 44.2
   * - INN
     - 36.0
     - 10
     - 46.0
   * - CZ
     - 85.8
     - 10
     - 95.8
   * - TAIL
     - 48.7
     - 15
     - 63.7
   * - BIAS
     - 67.1
     - 20
     - 87.1
   * - OUT
     - 137.6
     - 50
     - 187.6
   * - CZ to OUT, beside the MiM array
     - 0
     - 5
     - 5
   * - OUT1 to OUT
     - 1.4
     - 5
     - 6.4
   * - CZ to OUT between the MiM plates
     - 79.7
     - 0
     - 79.7

A net's primitives figure is all the capacitance that the parts put on it, to ground and to other nets. CZ and OUT include the 79.7 fF between the MiM plates, which Magic extracts from the met4 of the top plates and their bridges over the met3 bottom plate. The budget holds the capacitance that Magic extracts as wiring. The drain and source junctions that an extracted netlist gives each finger through its ad, as, pd and ps are not in it: the schematic's instances and the gm/Id tables' devices carry the kit's defaults of zero junction area and perimeter. The extracted layout without its capacitors, which keeps the junctions, moves GB by 0.27 percent at most (see Schematic against extracted layout). In the loop model a term between two of the follower's nodes (N1, OUT1, TAIL, OUT, INN and CZ) is a capacitor between them, and a term to VDD, VSS, INP or BIAS, which hold an AC ground in the follower, is a capacitor to ground. The routing allowance of each net is a capacitor to ground.

Cc is carried at its extracted value: the kit's MiM model and the plate term. The plate term of another unit size is the extracted one scaled by the met4 area of the generator's drawing at that size. That leaves out the fringe at the plates' edges, so 2 um away it reads 3.8 percent low (49.97 against 51.97 fF extracted at 7.3 um), and the sizing therefore draws the parts again at the size it chooses and sizes again until the sizes stay. The last move, from the 11 Iref design to the 12 Iref one, took two passes: Cc moved from 9.35 to 9 units of 9.3 x 9.3, 1.607 pF by the kit's model and 1.687 pF extracted, with the plate term taken from the extraction at 9.3 um.

``tests/test_budget.py`` checks the budget against a second simulation (``make test`` at commit 700ad92). A plain ngspice deck of the schematic at fs_hot, with every term of the budget added as a capacitor between its nets, the routing allowances to VSS and the plate term between CZ and OUT, reads GB 1.1303 MHz without and 1.0619 MHz with the capacitors, a step of 0.9394. The loop model reads 1.1694 and 1.1021 MHz, a step of 0.9424. The two figures with the budget agree within 3.8 percent, under the 5 percent that the test allows, and the two steps within 0.01, so a term left out or counted twice would be caught. The phase margins are 62.49 deg on the model and 61.99 deg in ngspice. The tests also give the budget a table with a net missing, a garbled or negative value, a short row, an unknown net or part, a term listed twice, no plate term, and the plate term written in either order, and the extraction reader a garbled value, a short line, other ports and an inner net of a transistor part.

Design point
------------

The total is scanned from 5 to 8 uA in 0.1 uA steps for a second stage of 10, 11 and 12 Iref, each total sized twice: once with Cc for the locked corners alone, and once with the smaller Cc that also holds 1 MHz at every crossing. The pair and the load are chosen at each total. The ratio that passes at the lowest total is taken, and its scan is refined in 0.02 uA steps below that total, which gives T_min; the pair and load are chosen again at the design point. When no ratio passes at any total, the command sizes at the ratio and total of largest least margin among those that hold the design margins and 8 uA at every locked corner, so that a refusal check is missed before a row, and exits 1.

The plan budgets the second stage at 10 to 11 Iref (its Operating point and budgets section). With the parasitic budget on OUT1 the second pole falls by about 5 percent, and at 11 Iref no total passes: p2/GB at ff_cold reads 1.181 at 7.4 uA and 1.189 at 7.5 uA, and at 7.6 uA the total at sf_hot is 8.085 uA, over the 8 uA row. At 12 Iref the larger M7 current raises gm6 at the same total, and p2/GB at ff_cold passes 1.2 from 7.36 uA. The sizing therefore takes 12 Iref, about 5.6 uA in the second stage, which is outside the plan's budget line but inside every row.

.. list-table:: Placement before and after the budget
   :header-rows: 1

   * - Result
     - Commit e07d438, no budget, two-finger tables, 11 Iref
     - Commit 7cf0628, with the budget, 12 Iref
   * - T_min
     - 7.060 uA, set by p2/GB at ff_cold
     - 7.360 uA, set by p2/GB at ff_cold (1.196 at 7.34 uA), on the locked corners alone
   * - T_max
     - 7.081 uA, set by fs_hot at 1.32 V with the section's resistance
     - 7.512 uA, set by fs_cold at 1.32 V with the section's resistance; the other crossings at 1.32 V and ss at 27 C with low resistance take T_min over 8 uA and are left out
   * - design total
     - 7.071 uA at tt_room, the geometric mean
     - 7.436 uA at tt_room, the geometric mean
   * - least margins
     - p2/GB 1.203 at ff_cold (+0.2 %), DC gain 61.05 dB at fs_hot (+0.1 %), GB 1.105 MHz at fs_hot (+0.4 %), total 7.521 uA at sf_hot (+6.0 %)
     - GB 1.102 MHz at fs_hot (+0.2 %), total 7.912 uA at sf_hot (+1.1 %), p2/GB 1.216 at ff_cold (+1.3 %), DC gain 61.7 dB at fs_hot (+1.1 %)

T_min and T_max rose by 0.30 and 0.43 uA and the design point by 0.365 uA, 5.2 percent. Every refusal check and design margin holds at every locked corner on the loop model with the budget, and the command exits 0. On the simulated GB of ``make crossings`` fed back (``python -m tiara.sizing opamp_nmos --crossings``), which the model reads 2 to 6 percent high, it does not: p2/GB at ff_cold reads 1.187 at 7.6 uA, and at 7.7 uA the total at sf_hot is over 8 uA. That miss is listed under ``sizing:opamp_nmos`` in ``signoff/pending``.

The crossings that miss at this design point are listed with their figures on the crossings page (Corner crossings of opamp_nmos): the slow and hot crossings at 1.08 V read GB of 0.790 to 0.929 MHz, and the crossings at 1.32 V and ss at 27 C with low resistance read totals over 8 uA.

.. list-table:: Predicted figures at the locked corners with the parasitic budget (VDS1 and VDS5 at the worst grid point)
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
     - 7.113
     - 1.677
     - 1.241
     - 68.1
     - 69.5
     - 617
     - 628
     - 244
     - 112
   * - tt_room
     - 7.436
     - 1.440
     - 1.293
     - 65.6
     - 70.3
     - 496
     - 510
     - 317
     - 160
   * - tt_hot
     - 7.640
     - 1.208
     - 1.369
     - 64.1
     - 69.5
     - 326
     - 347
     - 421
     - 226
   * - ss_cold
     - 7.107
     - 1.659
     - 1.276
     - 68.1
     - 69.3
     - 698
     - 717
     - 181
     - 94
   * - ss_room
     - 7.449
     - 1.460
     - 1.299
     - 65.4
     - 70.3
     - 577
     - 598
     - 254
     - 142
   * - ss_hot
     - 7.672
     - 1.212
     - 1.390
     - 64.0
     - 70.5
     - 407
     - 436
     - 358
     - 208
   * - ff_cold
     - 7.103
     - 1.671
     - 1.216
     - 67.9
     - 69.6
     - 536
     - 540
     - 307
     - 129
   * - ff_room
     - 7.407
     - 1.459
     - 1.249
     - 65.3
     - 70.1
     - 415
     - 422
     - 380
     - 177
   * - ff_hot
     - 7.596
     - 1.185
     - 1.366
     - 64.4
     - 65.6
     - 245
     - 259
     - 484
     - 244
   * - sf_cold
     - 7.416
     - 1.810
     - 1.230
     - 70.2
     - 68.7
     - 753
     - 776
     - 88
     - 133
   * - sf_room
     - 7.725
     - 1.569
     - 1.272
     - 67.7
     - 70.0
     - 632
     - 656
     - 160
     - 181
   * - sf_hot
     - 7.912
     - 1.281
     - 1.377
     - 66.2
     - 70.6
     - 463
     - 493
     - 263
     - 247
   * - fs_cold
     - 6.809
     - 1.520
     - 1.254
     - 65.1
     - 69.7
     - 475
     - 478
     - 406
     - 91
   * - fs_room
     - 7.147
     - 1.353
     - 1.267
     - 62.5
     - 69.7
     - 354
     - 360
     - 479
     - 139
   * - fs_hot
     - 7.370
     - 1.102
     - 1.392
     - 62.5
     - 61.7
     - 186
     - 197
     - 583
     - 205

VDS1 is least at -100 mV with +100 mV and VDS5 at +50 mV with +100 mV at every corner. ``tests/test_sizing_design.py`` runs the schematic with a gate-series source on every fet at the two headroom points of the plan (``make test`` at commit 700ad92). At fs_cold with +50 mV the predicted VDS5 is 91.9 mV and ngspice reads 91.9 mV. At sf_cold with -100 and +100 mV the predicted VDS1 is 88.2 mV and ngspice reads 88.0 mV.

Crossings and the doubled tail
------------------------------

The sizing predicts the crossings of the plan at the design point, and ``make crossings`` runs them. The runs and what was done where a row missed are on their own page (Corner crossings of opamp_nmos). In short, six of forty crossings hold every row at commit 1f3dae2. The slow and hot crossings at 1.08 V read GB of 0.790 to 0.929 MHz, and the crossings at 1.32 V and ss at 27 C with low resistance read totals over 8 uA. With the simulated GB fed back, no total passes.

With the M5 to M8 ratio doubled the sizing predicts 7.956 uA at fs_cold and 8.308 to 9.336 uA at the other fourteen locked corners, highest at sf_hot (commit 7cf0628). In signoff's run of the tail_double fault at commit 7cf0628 fs_cold reads 7.961 uA, so the supply_current row catches it at fourteen corners (see Faults), and the tail_current row at all fifteen.

Layout
------

``tiara.layout.opamp`` draws the op-amp from the seven primitive instances that the schematic writer netlists (``tiara.sizing.parts``), at the committed sizes of ``cells/opamp_nmos.toml``. It places each returned cell as a reference in the top cell ``opamp_nmos`` and draws only wires, vias and labels between them. A change of size therefore moves the layout and the schematic together. ``make build`` writes ``build/gds/opamp_nmos.gds`` with every part cell under the top cell.

.. figure:: opamp_nmos_layout.png
   :alt: Layout of opamp_nmos with the kit's layer colours
   :width: 60%

   The op-amp as drawn, with the implant, threshold and well layers hidden (``make floorplan`` at commit bb06639).

Floorplan
~~~~~~~~~

The PMOS parts (the load mirror and M6) sit in the top row under the VDD rail, the input pair and the bias mirror in the middle, and the passives at the bottom over the VSS rail. The inputs leave on the left beside the pair. OUT runs down the right edge from M6 past the output sink to the bottom plate of Cc. The pair, the bias mirror and Rref share their left ring edge, so that one VSS trunk runs over all three rings. Rz is turned on its side above Cc, with its OUT1 end under the OUT1 trunk, and Cc keeps its MiM array clear of every device.

The bias mirror holds 16 units (M8, three of M5 and twelve of M7). In one row it would be 148 um long, so it is drawn as the two-row mirror that ``mirror`` gives with ``rows=2`` (the primitives guide, mirror section), 81 um long and signed off as mirror2_n. An odd unit count, which a second stage of 11 Iref would give, fills the short row with a dummy unit.

.. include:: opamp_nmos_floorplan.rst

Wiring
~~~~~~

Met1 stays inside the parts, where the top cell's only met1 is the landing pads of vias on the parts' terminals. Between the parts met2 runs across and met3 up and down, and met4 carries only CZ from the end of Rz to the nearest top plate of Cc. The supply rails are 1.2 um of met2 along the top and bottom edges, over the ring sides of the top and bottom rows, with a via every 0.6 um. The middle rings reach VSS through a 0.6 um met3 trunk over their left ring edges, and the supply end of Rref reaches VDD through a second trunk at the left edge.

No wire crosses the pair except its own nets. N1 rises on met3 from the pair's D1 bar straight to the load's gate bar. OUT1 leaves the pair's D2 bar to the right and runs down a met3 trunk from the load's output bar and the gate of M6 to Rz. TAIL runs beside it from the pair's source bar to the M5 bar of the bias mirror. OUT never runs beside OUT1 or an input. Outside M6 itself, OUT and OUT1 meet only where the OUT1 trunk crosses the bias mirror's output bars at right angles, and the extraction puts 2.4 fF between them, 1.0 fF more than the parts' own (see Parasitics against the budget).

Every port is labelled on met2 in the top cell (VDD, VSS, INP, INN, OUT). N1, OUT1, TAIL and BIAS are labelled on their met3 wires and CZ on its met4 wire, so the extracted netlist keeps their names. ``tests/test_opamp_layout.py`` checks that the top cell draws nothing but wiring, that every label lies on its own metal, that met2 and met3 keep their directions, that met4 is one shape under CZ, and that the outline's aspect ratio is 2 or less. It also draws the op-amp at other sizes (10 fingers in the pair and in M6, 11 Iref in the second stage, 6 units of Rz and 8 of Cc) and runs drc and lvs on it against the schematic written from the same sizes.

Extraction
~~~~~~~~~~

``signoff/opamp_nmos.toml`` gives the cell its layout with ``parasitics = "rc"``. Magic's rc extraction splits the supply nets at every contact of every ring, source strap and rail via. On the op-amp it puts about 16,700 resistors on VDD and VSS, from 0.13 ohm to 9e14 ohm, against 526 on the signal nets. In a timed ngspice run of the tt_room deck of the ac testbench, which signoff wrote for the same layout before commit bb06639, the whole netlist took 79 s and the one with the supplies joined 1.5 s. The tran testbench, which then ran three transients, and the tid testbench, which runs 35 points a corner, would not finish within the CI budget on the whole netlist. The joined supplies move the figures by 0.1 percent at most at tt_room (table below). ``make build`` therefore runs ``signoff extract`` on ``signoff/extract/opamp_nmos.toml``, which is Magic's rc extraction of the same layout, and ``python -m tiara.netlist.supplies`` joins every piece of VDD and VSS at its port and drops the resistors inside them. The result is ``build/extracted/opamp_nmos.spice``, which the configuration names as ``extracted``. Signoff still checks it against the schematic and against Magic's own capacitance in pex. It keeps all the capacitance (433.6 fF of wiring) and every resistor of the signal nets.

``tests/test_opamp_layout.py`` runs the ac testbench at tt_room on Magic's whole rc netlist and on the joined one through ``signoff sim``, and asks for the same unity-gain frequency and supply current within 0.5 percent, phase margin within 0.5 deg and DC gain within 0.1 dB. In ``make test`` at commit bb06639 it read:

=====================  ==========  ======
Figure                 Whole mesh  Joined
=====================  ==========  ======
supply_current (uA)    7.4177      7.4181
dc_gain (dB)           70.299      70.299
unity_gain_freq (MHz)  1.4150      1.4164
phase_margin (deg)     65.017      65.082
psrr (dB)              64.630      64.627
input_noise (nV/rtHz)  56.760      56.759
=====================  ==========  ======

Parasitics against the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make budget`` sets the sizing's budget of each net against the capacitance of that net in the extracted op-amp (``python -m tiara.sizing.extracted``). A net's extracted figure is all the capacitance on it, to ground and to every other net, and the inner nets of Rz and Rref are shared equally between the ends of their string, as in the budget. The routing column is the extracted figure less the primitives' own, which is what the layout added. It stops with an error while a net is over its budget. A net over its budget would be routed again, or its allowance raised and the sizing run again. No net is over, so neither was needed.

.. include:: opamp_nmos_budget.txt
   :literal:

OUT1 is the nearest to its budget, 12.5 of its 15 fF of routing, because its trunk runs from the top row to Rz. The CZ to OUT line holds the 79.7 fF between the MiM plates on both sides.

Results on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row passes on the extracted layout at the fifteen locked corners in ``signoff run signoff/opamp_nmos.toml`` at commit ca1ddfe, which ends SIGNOFF PASS and reads the same worst figures as the run at commit bb06639. The table gives the worst figure of each row beside the schematic's from ``signoff run signoff/opamp_nmos.toml`` at commit 7cf0628 (the offset from ``make offset`` at commit 5e5093d), when the schematic was signed off alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted layout
     - Schematic
   * - supply_current
     - at most 8 uA
     - 7.895 uA at sf_hot
     - 7.911 uA at sf_hot
   * - tail_current
     - 0.99 to 1.66 uA
     - 1.168 to 1.435 uA
     - 1.171 to 1.438 uA
   * - dc_gain
     - at least 60 dB
     - 61.85 dB at fs_hot
     - 61.9 dB at fs_hot
   * - unity_gain_freq
     - at least 1 MHz
     - 1.068 MHz at fs_hot
     - 1.130 MHz at fs_hot
   * - phase_margin
     - at least 55 deg
     - 62.08 deg at fs_hot
     - 63.2 deg at fs_hot
   * - input_offset
     - within 8 mV (mean and 3 sigma of 40 samples)
     - -3.561 to 3.126 mV at tt_room
     - -3.609 to 3.129 mV at tt_room
   * - tid_unity_gain_freq
     - at least 0.5 MHz
     - 0.987 MHz at fs_hot
     - 1.045 MHz at fs_hot
   * - tid_dc_gain
     - at least 50 dB
     - 54.71 dB at sf_cold
     - 54.69 dB at sf_cold
   * - tid_grid_points
     - 35
     - 35 at every corner
     - 35 at every corner

The layout costs 5.5 percent of GB at fs_hot, close to the 6.1 percent that the budget's capacitors cost the schematic in a plain ngspice deck (1.130 to 1.062 MHz, see Parasitic budget). The stretch rows read as on the schematic: psrr 62.2 dB at least, thd 0.037 percent at most, input_noise 74.8 nV/rtHz at most, and thd_follower misses 1 percent at 11 corners (10.50 percent at sf_cold). Every row at every corner of both netlists stands side by side in Schematic against extracted layout below.

Layout check
~~~~~~~~~~~~

``python3 -m tiara.checks.layout build/gds/opamp_nmos.gds`` flattens the op-amp and checks it as it checks each primitive. Every one of its 82 transistors must lie inside a ring of its own kind (there are 7 rings), and each of the 5 matched rows (two of the pair, the load, two of the bias mirror) must end in shorted dummies. ``tests/test_layout_check.py`` runs it on the built op-amp, on copies with the ring of the pair, the load, M6 or the bias mirror removed, and on copies with an end dummy of the pair, the load or the bias mirror dropped. Each copy fails with its own message. The guard_removed fault (see Faults) runs it in sign-off.

Schematic against extracted layout
----------------------------------

``make compare`` runs every bench that ``signoff run`` runs (ac, bias, offset, tid and tran) through ``signoff sim`` on the schematic and on the extracted layout, and ``python -m tiara.views.compare`` writes the tables below from the two ``spec/values.csv`` files. The change of a figure is the extracted one less the schematic's, in percent of the schematic's, and a row moved where it changed by more than 2 percent at any corner. The command prints ``moved: ROW`` for each such row. It exits 2 when a run is missing, lacks a row or a corner that the configuration holds, holds a figure twice or of the wrong netlist, or has a garbled or non-finite value, and when the configuration is garbled. ``tests/test_compare_view.py`` works one change out by hand (GB at fs_hot from 1.130 to 1.068 MHz is -5.487 percent), sets a change just under and just over 2 percent on both sides, gives the larger change in either order, and gives the command each of those faults.

Every binding row passes on the extracted layout at every locked corner in the runs of the page. The offset row is judged on 40 samples at tt_room, as sign-off judges it, and the 500-sample run on the extracted layout is in Input offset above.

Parasitics by kind
~~~~~~~~~~~~~~~~~~

``make parasitics`` splits the change into the kinds of parasitic that the extraction adds. ``python -m tiara.views.parasitics netlists`` writes three netlists beside the two of the configuration: the schematic with the two couplings that the parasitic budget names (CZ to OUT and OUT1 to OUT) as capacitors of their extracted value, the extracted layout with every capacitor card dropped (its resistors and the fets' drain and source junctions stay), and the extracted layout with the ad, as, pd and ps of every fet set to zero (its wiring capacitance and resistors stay). The ac and tran benches run on each through ``signoff sim``. ``tests/test_parasitics_view.py`` sums the capacitor cards between CZ and OUT by hand (79.83 fF, against 79.84 fF read by the command) and runs the ac bench at tt_room on every netlist, where GB reads 1.49739 MHz on the schematic, 1.45137 MHz with the couplings, 1.49506 MHz without capacitors and 1.42046 MHz without junctions (``make test`` at commit ba187d7). It also gives the rewrites a fet without one of its junction values, a netlist without capacitors or fets, a coupling on a net the schematic lacks or of zero, and the table a garbled, a missing and a wrong-netlist run, each of which must fail. A bench that was not run on one of the three netlists between the ends is named to the table with ``--not-run RUN:BENCH``; its cells read not run, and the tests give it such a run, a run that lacks a bench without the option, a named bench that is there after all, and a name that is not one of those netlists or benches, the last three of which must fail.

.. include:: opamp_nmos_parasitics.rst

What moved
~~~~~~~~~~

Seven rows moved by more than 2 percent, and each sentence names the columns of the table above that explain it.

- unity_gain_freq falls 5.10 (sf_cold) to 5.56 percent (fs_room). The 79.84 fF between the MiM plates adds 5.0 percent to the 1.607 pF of Cc, and the two couplings alone take 2.96 to 3.31 percent off the schematic. Without its junctions the extracted layout still loses 4.88 to 5.27 percent, and without its capacitors 0.27 percent at most, so the wiring capacitance, the plates included, makes the change and the junctions and resistors add little.
- phase_margin falls 1.70 to 2.21 percent, 1.10 to 1.54 deg. The couplings alone raise it by 2.58 to 2.84 percent, since GB falls and the second pole does not. The wiring capacitance on OUT1 and OUT lowers the second pole (0.88 to 1.45 percent without the junctions), and the junctions take 0.37 to 0.64 percent more.
- tid_unity_gain_freq falls 5.25 to 5.64 percent. It is the unity-gain frequency at the worst grid point, and it follows unity_gain_freq, which falls 5.10 to 5.56 percent at the unshifted point. The tid bench is not in the split.
- thd rises 5.04 to 7.12 percent. The inverting circuit's distortion is the open-loop distortion divided by the loop gain at 10 kHz, which falls with GB, so the columns follow those of unity_gain_freq: 2.37 to 3.44 percent with the couplings, 4.66 to 6.60 percent without the junctions, 0.72 percent at most without the capacitors. The row stays under 0.038 percent against its 1 percent.
- thd_follower moves by more than 2 percent only at the four room corners tt_room, ss_room, ff_room and fs_room (2.26 to 2.54 percent), where it reads 1.5 to 4.2 percent. There the input pair leaves its range as the input swings to 0.2 V (finding 8 of the design review), and the figure does not follow GB: the couplings alone move it by up to 6.21 percent (ss_hot) and the full layout by 2.54 percent at most, so the kinds do not add. The row misses 1 percent at the same 11 corners on both netlists.
- slew_rate falls 5.12 to 8.50 percent. The tail current charges Cc and what lies across it, and the tail current moves by 0.25 percent at most. The couplings alone take 2.83 to 4.19 percent off it, the layout without junctions 4.51 to 7.47 percent, and the layout without capacitors 1.10 percent at most.
- settling_time rises 4.43 to 7.29 percent, after the slower edge and the lower GB. The couplings alone shorten it at 12 corners (by up to 14.16 percent at tt_hot), where the added phase margin damps the ringing, and lengthen it by up to 7.47 percent at sf_cold, sf_room and fs_room. The layout without junctions lengthens it by 3.25 to 6.38 percent.

Every row at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: opamp_nmos_compare.rst
