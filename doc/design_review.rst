Design review
=============

Both Miller op-amps take their bias from one branch, Rref in series with the diode M8, and every other current in the block is a multiple of Iref. The findings below were raised against the plan for that design and for the primitives it is drawn from. Each row gives the failing case, its severity, the fix taken into the plan (or the reason there is none) and the test or run that covers it.

At present the repository holds the primitive generators (``fet``, ``guard``, ``pair``, ``mirror``, ``mim`` and ``resistor``), the primitives sign-off configuration ``signoff/primitives.toml`` with its cells, the pair, mirror and passive benches, the netlist reader with the vth_shift command bench, the sizing code with the schematic of the NMOS-input op-amp (``tiara/sizing``, ``cells/opamp_nmos.spice``), the op-amp's layout drawn from the primitives (``tiara/layout/opamp.py``), and the op-amp's sign-off configuration ``signoff/opamp_nmos.toml`` with the ac, bias, tran, tid and offset benches on the extracted layout and on the schematic, and the op-amp's corner crossings, which ``make crossings`` runs outside sign-off. The PMOS-input dual has its sizing, by the same code with the polarity as a parameter, and its schematic (``cells/opamp_pmos.spice``) with the ac, bias and offset benches in ``signoff/opamp_pmos.toml``. Its layout, its grid and transient benches and the study come later. A test or run marked planned does not exist yet and names the release it belongs to. The sizing figures below come from ``python -m tiara.sizing opamp_nmos`` at commit e07d438 (the NMOS-input op-amp page), except in rows 21 to 23, which come from the runs after the layout-aware sizing moved the design to 7.436 uA at tt_room with 12 Iref in the second stage (commit 7cf0628). Figures of rows 1 to 20 and 24 are of the sizes before that move, and the runs named in each row made them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A load mirror held at gm3/gm1 = 0.35 for offset caps gm6 near 2.3 gm1 through the systematic-offset rule. The second pole then falls to about 0.56 GB and the phase margin reads 41 to 52 deg at tt_room, under the 55 deg row.
     - high
     - gm6 is sized first, for p2 of at least 1.2 GB (gm6 of 5 gm1 or more). The load mirror runs near weak inversion (gm3/gm1 about 0.6) and gets its matching from 80 to 100 um2 of gate per side. The phase budget counts the mirror doublet and the spread of Rz against 1/gm6.
     - The p2/GB column of ``python -m tiara.sizing opamp_nmos`` and its refusal check of 1.2 at every locked corner: 1.203 (ff_cold) to 1.397 (fs_hot), with a predicted phase margin of 66.2 to 74.7 deg on the double-injection loop gain. ``tests/test_sizing_design.py`` compares the predicted phase margin with ngspice at the fifteen corners (0.3 to 1.1 deg high). The phase_margin/schematic row reads 65.5 (fs_hot) to 73.8 deg (sf_cold) in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438. The mirror's matching: gm3/gm1 is 0.536 to 0.619, and input_offset/schematic reads -3.074 to +2.369 mV (mean minus and plus three sigma of 40 samples at tt_room) in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438, and -3.808 to +3.343 mV over 500 samples at every corner in ``make mc`` at the same commit, against 8 mV. On the extracted layout phase_margin reads 62.08 (fs_hot) to 70.13 deg (sf_cold) and input_offset -3.561 to +3.126 mV over the 40 samples at tt_room (``make compare`` at commit ba187d7), and -3.770 to +3.074 mV over 500 samples at every corner (``make mc`` at commit ba187d7).
   * - 2
     - At sf_cold, an nfet shift of -100 mV together with a pfet shift of +100 mV raises the tail node and lowers the first-stage output by 100 mV each. With VSG3 near 0.9 V, VDS1 is left at 7 to 46 mV and the gain drops to 26 dB, against the 50 dB grid row.
     - high
     - The weak-inversion mirror of row 1 brings VSG3 down to about 0.77 V at sf_cold. The headroom table holds the combined point at sf_cold, ss_cold and sf_room, and the sizing code rejects a design whose VDS1 is under 80 mV at the worst grid point of any corner.
     - The VDS1 check of the sizing code at the worst of the 35 grid points of every locked corner: 88 mV at sf_cold with -100 and +100 mV, where ``tests/test_sizing_design.py`` reads 88.5 mV from ngspice with a gate-series source on every fet. The tid_dc_gain/schematic row reads 57.9 dB at that point of sf_cold, against 50 dB, and the tid bench reads VDS1 of 88 mV there (``signoff run signoff/opamp_nmos.toml`` and ``make tid`` at commit d1aab9b). On the extracted layout tid_dc_gain reads 54.71 dB at least, at sf_cold (``make compare`` at commit ba187d7), against 54.69 dB on the schematic in the same run.
   * - 3
     - On a pfet_01v8_lvt 2/2 at tt_room and VDS = 0.6 V, a delvto of -100 mV and a gate-series source of +100 mV differ by 7.7 mV at 10 nA, 16.5 mV at 1 uA and about 30 mV at 10 uA. The kit's BSIM4 models use mobMod = 0, so a delvto change also moves the pfet mobility, and the grid would have applied only 70 to 92 percent of each pfet shift.
     - high
     - The grid is applied through gate-series sources placed by the netlist reader, which move the threshold and leave the mobility alone. The vth_shift rows keep comparing both methods. fet_n is drawn wide enough that 10 uA stays out of strong inversion. The pfet row is attempted with a mulu0 correction and stays printed as unmet, with its best figure, if three recorded attempts do not reach 2 mV.
     - ``tests/test_inversion.py`` requires gm/Id above 15 /V for fet_n and above 10 /V for fet_p at 10 uA (19.9 and 11.7 /V at tt in ``make test``). The vth_shift rows on fet_n and fet_p, where the first mulu0 attempt (the mobMod 0 denominator ratio in weak inversion) brought the worst error_p from -12.2 mV to 0.83 mV. At commit a1eb966 error_n reads at most 1.17 mV and error_p at most 0.83 mV over the three corners (``signoff run signoff/primitives.toml``, see the Threshold-shift method page). ``tests/test_tid_reader.py`` checks the source sense for each device type.
   * - 4
     - ngspice 45 in batch mode exits 0 when an ``alter`` matches no device, when an operating point does not converge and when a measure fails. A deck writer that lost the instance prefix printed the unshifted sf_cold result (63.7 dB, 1.47 MHz) at all 35 points with grid_points = 35, while the real worst point is at 26 dB.
     - high
     - The tid command exits non-zero when it inserts no source or a different number of sources than there are fets, when a read-back source value is more than 1 mV from its grid value, when the log holds an error or a failed measure, and when an operating point fails. grid_points counts only fully measured points. vth_shift uses the same writer.
     - ``tests/test_vth_shift.py`` patches a copy of the reader with a dropped instance prefix and with a flipped pfet sign, and the vth_shift command fails on each. It also feeds the log checks with hand-written logs of a failed operating point, an ngspice error and a failed measure. ``tests/test_tid_grid.py`` applies the same two patches, a grid that skips a point, a measure that cannot succeed and a supply that makes the operating point unsolvable to a copy of the tid bench. Each run exits non-zero, except the skipped point, which prints grid_points = 34 against the row's 35. The same file checks source read-backs 0.99 and 1.01 mV off, the count of sources of each fet type and a part-measured point.
   * - 5
     - Extraction renumbers the devices, so an ``alter`` with a fixed instance path in a plain deck matches nothing on fet_n or fet_p. The run is void and both vth_shift rows fail at every corner.
     - medium
     - vth_shift is a command bench with cell = fet_n and fet_p, built on the same netlist reader as tid.
     - The vth_shift rows in every ``signoff run`` of ``signoff/primitives.toml``. The command reads signoff's extracted netlist of both cells, so the renumbered fingers are found by the reader. The tid bench finds M1, M5 and M6 by their nets, and ``tests/test_tid_grid.py`` gives it a copy of the schematic with those devices split into fingers on net pieces, every second one listed source first, which reads the same as the copy listed drain first.
   * - 6
     - With the earlier typical total of 6.3 uA, a doubled tail draws 17 Iref, 7.65 uA at tt_room. Because the corners move the healthy total by only -8 to +6 percent, the fault crossed 8 uA only at sf_hot and by about 1 percent, so a 1.3 percent lower Iref would hide it.
     - medium
     - Iref is raised to about 0.49 uA, for 6.9 uA typical and about 7.3 uA at the worst corner, so the doubled tail reads about 8.3 uA already at tt_room. The sizing script prints the doubled-tail total at every corner.
     - The doubled-tail table of the sizing command at every locked corner: 7.643 uA at fs_cold, 7.979 to 7.991 uA at tt_cold, ss_cold and ff_cold, and 8.067 to 8.966 uA at the other eleven. The test at tt_room was dropped by finding 13. The tail_double fault is caught by tail_current/schematic (2.381 to 2.886 uA against 1.00 to 1.68 uA) and by supply_current/schematic (over 8 uA at twelve corners, 8.906 uA at sf_hot) in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438.
   * - 7
     - A res_high_po_0p35 string of 200.0 kohm at tt_room reads 187.9 kohm at ss_cold and 219.6 kohm at ff_hot, a spread of 1.168. The former window of 185 to 215 kohm allows only 1.162, so no string could pass at both ends.
     - medium
     - The resistance row judges the drawn value at tt_room, within 3 percent (194 to 206 kohm), and the resistance_corners row prints the value at every corner.
     - The resistance and resistance_corners rows of the passive bench on res_200k. At commit 5390af2 the string reads 200.015 kohm at tt_room, 188.244 kohm at ss_cold and 219.181 kohm at ff_hot (``signoff run signoff/primitives.toml``).
   * - 8
     - The THD stretch row drives a 0.4 V peak sine around vcm = 0.6 V, so the input swings from 0.2 to 1.0 V. The NMOS pair only works from about 0.5 to 0.85 V at 1.2 V.
     - low
     - None. This design has no rail-to-rail input, so the row stays printed as a miss. Rail-to-rail operation belongs to the class-AB variant of the next phase.
     - The follower's distortion, now the thd_follower figure of the tran testbench (finding 24), in ``signoff run signoff/opamp_nmos.toml`` at commit 1766c78: 0.239 (sf_hot) to 10.13 percent (fs_cold) on the schematic, over 1 percent at 11 of 15 corners, worst when cold. The miss is listed under ``stretch:opamp_nmos:thd_follower``.
   * - 9
     - About 85 bench runs and 70 fault runs for each op-amp at about 6 s each, plus DRC, LVS and extraction, add up to about 45 minutes on 2 cores against the 60 minute limit.
     - low
     - ``.ci/run`` prints the minutes taken by each stage, and the benches are merged further once the total passes 45 minutes on 2 cores.
     - ``.ci/run`` prints the minutes of each stage and the total on every run. In ``.ci/run`` on a clean clone at commit c666c4e, limited to 2 cores, every bench of the op-amp runs on the extracted layout and the whole run took 17.5 minutes: 8.1 for ``make test``, 0.1 for ``make build``, 8.6 for ``signoff run signoff/opamp_nmos.toml`` (spec 442 s, faults 73 s) and 0.7 for ``signoff run signoff/primitives.toml``, under the 45-minute budget, so no bench has been merged.

Findings of the later reviews
-----------------------------

Findings 10 to 14 were raised against the supply and resistor window, findings 15 to 18 against the first-stage runs made after release 0.1, findings 19 and 20 against the benches of release 0.2 before the layout is given to signoff, finding 24 against the circuit of the distortion row, findings 25 to 28 against the op-amp layout of release 0.3, and findings 29 to 33 against the plan for the PMOS-input dual, the study and the CI budget, before release 0.4 (the plan's review numbers them 25 to 29). The dual's figures in rows 29 to 33 come from ``python -m tiara.sizing opamp_pmos`` and ``signoff run signoff/opamp_pmos.toml`` at commit 95310d3, except where a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - At a tt_room total of 5.8 uA a doubled tail reads at most 7.45 uA at sf_hot, under the 8 uA row, and a trial with Rz on p2 kept 55.9 deg of phase margin with the tail doubled, so the fault escaped every named row.
     - high
     - The bias bench prints tail_current, the drain current of M5, and a row of the project's own holds it within a window from the sizing code. supply_current is a second entry only where the doubled total passes 8 uA at a locked corner.
     - The doubled-tail table of the sizing command (over 8 uA at eleven of fifteen corners at the design point, 8.966 uA at sf_hot). The tail_double fault against tail_current/schematic reads 2.381 to 2.886 uA at every corner, and its second entry against supply_current/schematic reads over 8 uA at twelve, in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438. On the extracted layout the same fault reads 2.315 to 2.858 uA against tail_current at every corner, and 7.942 to 9.318 uA (sf_hot) against supply_current, over 8 uA at fourteen corners, in ``signoff run signoff/opamp_nmos.toml`` at commit ca1ddfe.
   * - 11
     - GB falls by 22 to 24 percent from -40 to 125 C in weak inversion, and a trial met 1 MHz at every slow and cold crossing but read 0.87 to 0.93 MHz at 125 C with 1.08 V and high passives, a crossing that was not on the list.
     - high
     - The slow and hot crossing at low supply (ss, sf, fs and tt at 125 C, 1.08 V, high passives) is on the list and in T_min.
     - ``tiara.sizing.corners.crossings`` holds it, and ``tests/test_sizing_tables.py`` checks the 40 crossings. The sizing predicts 0.767 to 0.900 MHz there at the design point; no total up to 8 uA meets 1 MHz there with p2/GB of 1.2 at the locked corners, so T_min is taken on the locked corners and the miss is listed under ``sizing:opamp_nmos``. ``make crossings`` at commit e305d8f runs the ac testbench there on the schematic and reads 0.825 (tt), 0.827 (ss), 0.873 (sf) and 0.752 MHz (fs), listed under ``crossings:opamp_nmos`` (Corner crossings of opamp_nmos).
   * - 12
     - Depending on the crossing set and the bounds used, one trial's lowest total came out at 5.41, 5.95, 6.38 or 7.0 uA, and the rule for placing the design had a band where it could only catch the fault by adding current and a band that was empty.
     - medium
     - One rule: T_min meets the rows at every crossing and the design margins at the locked corners, T_max keeps every corner that can hold within 8 uA, the design sits at their geometric mean, and if T_min is above T_max the binding rows come first.
     - ``tiara.sizing.placement.place``, with ``tests/test_sizing_checks.py`` placing T_min below, inside and above the window and giving the ratios in both orders. At the design point T_min is 7.060 uA, T_max 7.081 uA (fs_hot at 1.32 V) and the total 7.071 uA. ``python -m tiara.sizing opamp_nmos --crossings`` feeds the simulated GB and totals of ``make crossings`` back into the same rule, and ``tests/test_sizing_feedback.py`` checks its placement against a hand calculation and with the ratios in both orders. At commit e305d8f T_min becomes 7.300 uA, T_max 7.312 uA (ff_cold at 1.32 V) and the total 7.306 uA.
   * - 13
     - Iref of 0.49 uA gives 6.87 uA, which reads 8.46 uA at sf_hot with 1.2 V and low resistance, and the planned test of a doubled tail 2 percent over 8 uA at tt_room would fail every design inside the window.
     - medium
     - The sizing code sets Iref, the tail and the second stage, and the doubled-tail margin is taken at the worst locked corner. The tt_room test is dropped.
     - The sizing command sets Iref at 0.466 uA, the tail at 1.340 uA and the second stage at 5.264 uA for 7.071 uA at tt_room, and prints the doubled-tail total at every locked corner.
   * - 14
     - The trial op-amp spread about 1 percent more than the bias branch alone, and a doubled tail added 1.205 times rather than 17/14, so a total said to hold every crossing read 8.04 uA.
     - low
     - The sizing takes each crossing's ratio from the op-amp's own totals.
     - The placement ratios come from the predicted op-amp totals at T_min, which ``tests/test_sizing_design.py`` compares with ngspice at the fifteen locked corners (within 0.94 percent). ``python -m tiara.sizing opamp_nmos --simulated`` sets the prediction against signoff's runs at commit e07d438, where the totals agree within 0.95 percent.
   * - 15
     - The plan's pair of W/L 5 with its 20/4 mirror left 57 mV across the tail at fs_cold with +50 mV, because fs is the slow corner of nfet_01v8_lvt.
     - high
     - The pair is drawn at W/L 16 to 24 and the sizing code checks VDS5 of 80 mV at the worst grid point of every corner.
     - The sizing command chooses 56/3 (W/L 18.7) and predicts 91 mV at fs_cold with +50 mV. ``tests/test_sizing_design.py`` reads 91.9 mV from ngspice at that point against 91.9 mV predicted.
   * - 16
     - A 60/2 load mirror read VSG3 of 75 to 82 mV at fs_hot and put VSD4 = VSG6 at 49 mV, so the loop gain fell to 35.7 dB and the offset rose to 11.8 mV.
     - high
     - The load stays at W/L 5 and the sizing code checks VSG3 and VSG6 of 5 UT at every corner.
     - The VSG3 and VSG6 checks of the sizing command: 188 and 194 mV at fs_hot against 171.5 mV. M6 is also held to a predicted gain of 61 dB, which it meets with 61.05 dB at fs_hot. The dc_gain/schematic row reads 61.7 dB at fs_hot and 66.8 dB at ff_hot in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438. The mean offset over 500 samples is -0.261 mV at fs_hot in ``make mc`` at commit e07d438.
   * - 17
     - M6 at M4's density and length put 1.72 pF on the first-stage output, and no Rz from 30 to 90 kohm reached 55 deg. The simple form gm6/(2 pi CL) had read the second pole twice too high.
     - high
     - M6 is drawn at L = 1 um, and the sizing code takes p2 from the full expression with C1 and CL' from the device capacitances.
     - C1 is 73 fF and CL' 5.662 pF at tt_room, and ``tests/test_sizing_design.py`` checks p2 (1.870 MHz) against the expression typed out by hand and against the simple form (1.974 MHz), which must read higher.
   * - 18
     - With the wider pair, gm6 of 5 gm1 needed about 11 Iref in the second stage, while the budget gave 10.
     - medium
     - The rule gm6 >= 5 gm1 is replaced by p2 >= 1.2 GB by the full expression, and the second stage is budgeted at 10 to 11 Iref.
     - The sizing command takes 11 Iref for the second stage, which has the larger least margin at 7.0 uA, and reaches p2/GB of 1.203 to 1.397 with gm6/gm1 of 3.94 at tt_room.
   * - 19
     - The ac bench broke the loop at INN with a voltage injection alone. The gate of the pair is a finite load against the output impedance of the second stage near the crossing, so the bench read the phase margin 2.9 to 3.9 deg high and the unity-gain frequency 1.6 to 2.0 percent low at every locked corner of the schematic at commit 224b3b9 (71.8 deg and 1.426 MHz at tt_room, against 68.3 deg and 1.452 MHz by double injection).
     - medium
     - The ac bench, the sizing's loop model and the follower decks of the tests measure Tv and Ti in two AC runs and take the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2). The Bode view draws T.
     - In ``make test`` at commit e07d438, ``tests/test_ac_bench.py`` runs the bench on a one-pole amplifier with a 10 kohm output and a 1 pF gate, whose loop it matches within 1e-7 dB and 5e-7 deg of the closed form from 1 Hz to 100 MHz, while voltage injection alone reads its phase margin 3.6 deg high. ``tests/test_loop_break.py`` matches a plain double-injection deck at tt_room and fs_hot (within 0.001 deg), and an inductor break with a replica gate on OUT within 0.02 deg at tt_room. ``tests/test_loop.py`` holds the model's loop gain equal to the voltage ratio with the gate's load moved onto OUT. On the new loop gain the sizing moved Cc from 1.711 to 1.746 pF, and phase_margin/schematic reads 65.5 to 73.8 deg in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438.
   * - 20
     - The ac bench read the tail current as ``@m.xdut.xm5...[id]``. On an extracted netlist the devices are renumbered, ngspice stops with "no such device", and signoff voids the whole ac run, so every ac row would fail once the layout is given. A match by net names that keeps the listed order reads half the current on an rc extraction, where Magic lists drain and source either way, and then misses tail_double.
     - high
     - tail_current leaves the ac deck for the bias command bench, which finds the fingers of M5 by the base name of each net with drain and source as an unordered pair, senses each finger's current on its TAIL side, and fails unless the matched width is the schematic's.
     - In ``make test`` at commit e07d438, ``tests/test_bias_bench.py`` gives the bench a netlist written as Magic writes an rc extraction (split nets, every second finger source first) and reads 1.34026 uA against 1.34023 uA from the schematic's M5 by name, and fails with one finger dropped. The tail_double fault is caught through the bias bench at 2.381 to 2.886 uA in ``signoff run signoff/opamp_nmos.toml`` at commit e07d438. On the extracted layout the bias bench reads 1.168 to 1.435 uA over the fifteen corners in ``signoff run signoff/opamp_nmos.toml`` at commit bb06639.
   * - 21
     - At fs_hot the schematic read 1.098 MHz, and the rc-extracted primitives joined without wiring read 1.028 MHz. The plan's budget to ground and 15 fF from OUT1 and CZ to OUT took it to 0.999 MHz, under the 1 MHz row. The largest step was the 84.4 fF that Magic extracts between the plates of the MiM array, 4.9 percent on Cc, for which the budget had no line.
     - high
     - The sizing carries Cc at its extracted value, the kit's MiM model and the plate term, and sizes the array so that this value holds the 1.1 MHz design margin. It adds 5 fF from OUT1 and from CZ to OUT. ``make sizing`` draws and extracts the parts again at the chosen size until the sizes stay.
     - ``python -m tiara.sizing opamp_nmos`` at commit 7cf0628: 9 units of 9.3 x 9.3, 1.607 pF by the model and 1.687 pF extracted, 79.7 fF of plate term extracted at that size, and GB 1.102 MHz at fs_hot on the model with the budget. Every check and design margin holds at 7.436 uA with 12 Iref in the second stage, since at 11 Iref p2/GB at ff_cold stayed 1 percent short. In ``make test`` at commit 700ad92, ``tests/test_budget.py`` runs a plain ngspice deck of the schematic with the budget's capacitors at fs_hot: 1.0619 MHz against 1.1021 MHz on the model, and a GB step of 0.9394 against 0.9424 from adding the budget. With the simulated GB fed back no total passes, listed under ``sizing:opamp_nmos``. On the extracted layout unity_gain_freq reads 1.068 MHz at fs_hot in ``signoff run signoff/opamp_nmos.toml`` at commit bb06639.
   * - 22
     - Before any wire was drawn the primitives at the op-amp's sizes extracted more capacitance than the plan's budget gave most nets: 35.7 fF on OUT1 against 30, 41.2 on N1 against 30, 36.0 and 34.2 on INN and INP against 20, 89.8 on CZ against 20 and 67.9 on BIAS against 50. A generator's own capacitance cannot be met by routing again.
     - medium
     - Each net's budget is the primitives' extracted capacitance plus a routing allowance from the floorplan (OUT1 15 fF, N1 15, INP and INN 10 each, CZ 10, TAIL 15, BIAS 20, OUT 50). ``make parts`` extracts the primitives with ``signoff extract``, and the sizing prints the two parts apart.
     - The budget table of ``python -m tiara.sizing opamp_nmos`` at commit 7cf0628: primitives 36.5 fF on OUT1, 41.2 on N1, 34.2 on INP, 36.0 on INN, 85.8 on CZ, 47.2 on TAIL, 83.3 on BIAS and 134.2 on OUT. ``tests/test_budget.py`` checks the table reader with a net missing, a garbled value and the plate term in either order, and the budget's node and branch capacitances by hand. ``make budget`` at commit bb06639 sets the table, with the two-row bias mirror of finding 25, against the extracted op-amp, and every net is within its budget (the NMOS-input op-amp page, Layout).
   * - 23
     - The schematic gave each device as one instance of its whole W and nf, while Magic extracts one instance a finger, and the kit scales each corner's threshold shift by the instance's w. Split a finger an instance, the schematic lost 0.6 dB of gain and 1 percent of GB at fs_hot and rose from 7.471 to 7.524 uA at sf_hot, which a comparison of schematic and layout would have blamed on the wiring.
     - medium
     - The schematic writer emits one kit instance a finger at the finger's W with nf = 1, and the gm/Id tables are made of single fingers. The tail_current window and every ROW/schematic figure come from that form.
     - ``signoff sim signoff/opamp_nmos.toml ac bias --schematic`` at commit 0b79118, at the earlier sizes: dc_gain 61.14 dB and unity_gain_freq 1.067 MHz at fs_hot, supply_current 7.524 uA at sf_hot (the NMOS-input op-amp page, Device split). ``tests/test_sizing_command.py`` checks that every transistor of the schematic is its generator's fingers at nf = 1, and ``tests/test_sizing_tables.py`` checks the tables against one finger in ngspice. The model's total now agrees with ngspice within 0.04 percent at the fifteen corners (``make test`` at commit 700ad92). Every ROW/schematic item passes at the fifteen corners in ``signoff run signoff/opamp_nmos.toml`` at commit 7cf0628. The NMOS-input op-amp page, Schematic against extracted layout, sets every row at every corner of the two netlists side by side (``make compare`` at commit ba187d7): supply_current and tail_current read 0.20 to 0.25 percent lower on the layout and dc_gain 0.04 percent at most, so the split schematic leaves no device-form change for the comparison to blame on the wiring.
   * - 24
     - The distortion row was taken on the unity-gain follower, whose input swings from 0.2 to 1.0 V, outside the range of the NMOS input pair, so it missed 1 percent at 11 of 15 corners. The thesis studied (Total ionizing dose effects on operational amplifiers and their basic building blocks, sections 5.2 and 5.5) measures distortion in the inverting circuit at unity gain, where both inputs stay at the common mode.
     - low
     - thd is taken on the inverting circuit with R1 = R2 = 1 Mohm, and the follower's figure is kept as its own stretch row, thd_follower, under the same 1 percent limit. At 1 Mohm the feedback current is at most 0.4 uA, a small part of the second stage's current.
     - The tran testbench's inverting run in ``signoff run signoff/opamp_nmos.toml`` at commit 1766c78: thd 0.0102 to 0.0341 percent at the fifteen corners, and thd_follower as in finding 8. In ``make test`` at the same commit, ``tests/test_tran_bench.py`` reads the inverting circuit and the follower of a kit-free op-amp with a known cubic within 0.1 percent of their hand values, fails on two deliberate-bug copies that take thd from the follower, and reads thd at tt_room on the schematic equal to ngspice's own ``fourier`` to four digits.

   * - 25
     - The bias mirror holds 16 units (M8, 3 of M5 and 12 of M7). In one row of two-finger units it is 148 um long, longer than the rest of the block, which would break the aspect ratio of 2.
     - medium
     - ``mirror`` gains ``rows=2``: the one-row order dealt into two rows about a shared gate bar, which keeps every output's centroid at the array's centre, with end dummies on each row and a dummy unit where the count is odd. The two-row form is signed off as mirror2_n.
     - ``signoff run signoff/primitives.toml`` at commit bb06639 passes drc, lvs and pex on mirror2_n (1:3:12, 362.1 um2). The op-amp's bias mirror is 81 um long, and the block is 82.23 by 97.47 um, aspect 1.19 (``make floorplan`` at commit bb06639). ``tests/test_matched.py`` checks the two-row arrangement of six ratios, an odd total, and refused row counts.
   * - 26
     - Magic's rc extraction of the op-amp puts about 16,700 resistors on VDD and VSS, from 0.13 ohm to 9e14 ohm, one node for every ring contact, source strap and rail via. An ac run of that netlist takes 79 s at tt_room against 1.5 s with the supplies joined, and the tran and tid testbenches would not finish inside the CI budget.
     - high
     - ``make build`` extracts the layout with ``signoff extract`` and rc parasitics and joins every piece of VDD and VSS at its port (``tiara.netlist.supplies``). The configuration names that netlist as ``extracted``, and signoff checks it against the schematic and Magic's capacitance in pex. Every signal-net resistor and all 433.6 fF of wiring stay.
     - ``tests/test_opamp_layout.py`` runs the ac testbench at tt_room on both netlists through ``signoff sim`` (``make test`` at commit bb06639): unity-gain frequency 1.4164 against 1.4150 MHz, phase margin 65.08 against 65.02 deg, supply 7.4181 against 7.4177 uA. ``tests/test_supplies.py`` checks the joining on a written netlist, and fails on a garbled value, a continued line, an unknown element and a missing port.
   * - 27
     - Once the layout was given, the schematic faults (cc_third, tail_double, input_w_half) rebuilt only the schematic. Signoff then refused the stale extracted netlist as no extraction of the cell, and no row ran, so no fault was caught. input_w_half halved M2 in the schematic writer alone, which no layout can match.
     - medium
     - The faults build both views (``make schematic build``) and name the rows on the extracted netlist. input_w_half now patches the pair generator, which turns every second finger of M2 off by tying its gate to its source and lists those fingers as an extra device.
     - The faults check of ``signoff run signoff/opamp_nmos.toml`` at commit bb06639 catches all six faults, among them out_short by lvs and guard_removed through the layout check.
   * - 28
     - The tid testbench read each gate shift back as v(shifted gate) minus v(gate). On the extracted netlist the shorted dummies keep their gates on VSS, which is node 0 at the top of the deck, and ngspice stops on v(0), so every tid row gave no value.
     - medium
     - The read-back leaves out the gate's voltage when the gate is node 0.
     - ``tests/test_tid_grid.py`` adds shorted dummy fingers of both types to the schematic and runs the 35 points (``make test`` at commit bb06639). The tid rows pass on the extracted layout in ``signoff run signoff/opamp_nmos.toml`` at commit bb06639.
   * - 29
     - At the plan's sizes the dual's total follows the supply, as the NMOS op-amp's does, because Iref is (VDD - VGS8) / Rref. A review deck with 1790 um of Rref read 8.01 to 8.11 uA at the 125 C corners at 1.2 V and over 8 uA at all fifteen corners at 1.32 V, and the plan gave 7.88 uA at most without naming its Rref.
     - medium
     - The sizing code sets and prints Rref (1.958 Mohm, 40 units of 48.24 um of res_high_po_0p35) and the total at every corner and crossing. The 1.32 V crossings of both op-amps stay listed with their figures until a reference without the supply term is added.
     - The supply_current/schematic row reads 6.719 to 7.903 uA (ff_hot) against 8 uA. The sizing's crossing table reads 8.078 to 9.102 uA at the fifteen 1.32 V crossings and 9.369 to 10.503 uA with low resistance, listed under ``sizing:opamp_pmos``. ``make crossings BLOCK=opamp_pmos`` at commit 012638b reads 8.080 to 9.057 uA at the 1.32 V crossings and 9.370 to 10.453 uA with low resistance, listed under ``crossings:opamp_pmos`` (PMOS-input dual page, Corner crossings).
   * - 30
     - The dual's tail has VDD - vcm - VSG1 across it. At 1.08 V, -40 C and high resistance the review deck read 10 mV there at sf and GB of 0.248 MHz, and moving Rref from 1300 to 2400 um left GB between 0.240 and 0.268 MHz, so a T_min search on that crossing has no answer.
     - high
     - The sizing measures every voltage from the pair's rail, with vcm taken from VDD for the dual, and the T_min search leaves out a crossing whose GB rises by less than half the relative rise of its own total (or that has no operating point) when only Rref moves the tt_room total from 6.0 to 7.5 uA, and names it.
     - The sizing run leaves out sf_cold_1v08_high, whose GB goes from 0.264 to 0.288 MHz while its total goes from 3.653 to 4.543 uA (slope 0.40), and names it in its crossing table. ``tests/test_polarity.py`` gives the rule a flat crossing, a falling one, none, one with no operating point, slopes of 0.499 and 0.501, a total that does not move and a GB of zero. ``make crossings BLOCK=opamp_pmos`` at commit 012638b reads 0.335 MHz there on the schematic and leaves the crossing out of T_min the same way. The input common-mode range against VDD in the dual's datasheet is planned for release 0.4.
   * - 31
     - At the NMOS op-amp's least gain point (sf_cold, nfet -100 mV, pfet +100 mV) the tail current rises 17 percent while the gain falls from 68.8 to 54.7 dB, so a study that splits only the change of gm1 names a tail-current change, where the cause is the loss of VDS1.
     - medium
     - The tid testbench is to print the gds of M2, M4, M6 and M7, found by their nets, and the study to split the change into transconductance and output-conductance parts, with headroom as a third answer.
     - The tid testbench prints gds2, gds4, gds6 and gds7 at every point of both op-amps (commit 209011a). ``tests/test_tid_grid.py`` compares them with a second deck within 0.1 percent on each op-amp, and the gain typed out from them at fs_hot, gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7), is 62.00 dB against 61.87 dB from the loop. ``make study`` at commit 8404c9f names headroom at that point on the extracted layout (the first stage's conductances -15.62 dB of the gain's -14.07 dB, the currents +2.56 dB), and ``tests/test_study.py`` requires that answer from that run's table (Threshold-shift study page).
   * - 32
     - One operating point and two loop AC runs took 0.254 s on the plan's review deck of the dual (240 fets with their gate sources) against 0.081 s on the NMOS schematic, 3.1 times as long, so the dual's grid on its extracted layout would take about 16 minutes on 2 cores, more than the plan gave the dual's whole stage.
     - medium
     - The dual's pair is drawn in 8 um fingers, which halves its instances: 48 fingers of 8/0.7 a side, 96 pair instances against the 192 of 4 um fingers. The budget gives the dual three times the NMOS op-amp's simulation share, and one whole signoff run of the dual's schematic is timed before its layout is drawn.
     - ``signoff run signoff/opamp_pmos.toml`` took 55.8 s pinned to 2 cores at commit 95310d3, and 7.6 minutes at commit 209011a with the tid and tran testbenches on the schematic (16 to 23 s a corner for the grid), and ``.ci/run`` prints the minutes of each stage (PMOS-input dual page, CI time).
   * - 33
     - The plan expected tid_grid_points of the dual to stay unmet with tid_unity_gain_freq, but in the review deck every grid point converged at sf_cold with the pfet +100 mV, so grid_points is 35 and a pending row with nothing failing under it would be refused.
     - low
     - Only tid_unity_gain_freq of the dual is expected out of reach. tid_grid_points keeps its locked pending row only while the dual has no tid testbench.
     - tid_grid_points/schematic reads 35 at every corner in ``signoff run signoff/opamp_pmos.toml`` at commit 209011a. tid_unity_gain_freq/schematic passes too, unlike the plan's review deck: 0.561 MHz least, at sf_cold with nfet +50 mV and pfet +100 mV, where 22 mV across M5 leaves 0.39 uA of the tail's 0.94 uA (PMOS-input dual page, Threshold-shift grid). Both rows stay under their pending rows until the layout exists.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Case
     - What was run
     - Result
   * - Issue 7, case 1. The plan's total of 14 Iref rises with the supply, because Iref = (VDD - VGS8) / Rref, and neither the locked corners nor the listed crossings use 1.32 V.
     - A schematic-level run of the bias branch alone. M8 is an nfet_01v8_lvt diode of W = 36 um and L = 4 um, fed from vdd through one sky130_fd_pr__res_high_po_0p35 of L = 1708 um (1.70 Mohm at tt and 27 C). vdd is set to 1.08, 1.2 and 1.32 V at -40, 27 and 125 C, for the kit's tt, ss, ff, sf and fs sections, each with its own resistance and with the kit's low resistance. The total is taken as 14 Iref with exact mirror ratios. Made by ``benches/review/iref_supply.sh``, which runs ``benches/review/iref_supply.sp`` ten times with ngspice 45 on one thread. ``tests/test_review_runs.py`` compares Iref at tt_room and 1.2 V with (VDD - VGS8) / Rref worked out from 325 ohm per square.
     - The case holds. At tt_room the total goes from 6.87 uA at 1.2 V to 7.82 uA at 1.32 V. At 1.32 V with nominal resistance it is over 8 uA at sf_room (8.03 uA), ss_hot (8.06 uA) and sf_hot (8.15 uA). With low resistance every point at 1.32 V is over 8 uA (8.58 to 9.50 uA), and seven points are over it already at 1.2 V. One of them is the listed crossing of ss with low resistance at 27 C and 1.2 V (8.08 uA).

Bias branch runs
~~~~~~~~~~~~~~~~

The figures of this section were made at commit 81902f4, and the same runs at that commit give the same figures to the last printed digit. You can repeat every figure of this section from the project root. ``ngspice -b benches/review/iref_supply.sp`` runs the tt section alone, and ``benches/review/iref_supply.sh`` runs all ten library settings and prints one line a point. An optional argument sets the Rref length in um, and the ``CORNERS`` variable picks the settings (for example ``CORNERS="tt sf:low"``).

The kit has no ff, ss, fs or sf section with low resistance. The driver reads the kit's low-resistance parameter file (``continuous/parameters_res_low.spice``) after the transistor section, which lowers the high_po sheet resistance from 325 to 277 ohm per square. At tt this gives exactly the figures of the kit's own ll section (``CORNERS="ll tt:low" benches/review/iref_supply.sh``). The high-resistance corners lower the current and were not run.

The table gives the total, 14 Iref, from ``benches/review/iref_supply.sh``. Every point at -40 C is lower than the same point at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 10 12 13 13 13 13 13 13

   * - Section
     - Resistance
     - 27 C, 1.08 V (uA)
     - 27 C, 1.2 V (uA)
     - 27 C, 1.32 V (uA)
     - 125 C, 1.08 V (uA)
     - 125 C, 1.2 V (uA)
     - 125 C, 1.32 V (uA)
   * - tt
     - nominal
     - 5.93
     - 6.87
     - 7.82
     - 6.18
     - 7.06
     - 7.95
   * - ss
     - nominal
     - 5.96
     - 6.94
     - 7.91
     - 6.23
     - 7.14
     - 8.06
   * - ff
     - nominal
     - 5.88
     - 6.79
     - 7.71
     - 6.12
     - 6.97
     - 7.83
   * - sf
     - nominal
     - 6.14
     - 7.08
     - 8.03
     - 6.38
     - 7.26
     - 8.15
   * - fs
     - nominal
     - 5.72
     - 6.66
     - 7.60
     - 5.98
     - 6.86
     - 7.75
   * - tt
     - low
     - 6.90
     - 8.00
     - 9.11
     - 7.19
     - 8.22
     - 9.26
   * - ss
     - low
     - 6.94
     - 8.08
     - 9.22
     - 7.25
     - 8.31
     - 9.39
   * - ff
     - low
     - 6.85
     - 7.91
     - 8.99
     - 7.12
     - 8.12
     - 9.13
   * - sf
     - low
     - 7.14
     - 8.25
     - 9.36
     - 7.42
     - 8.46
     - 9.50
   * - fs
     - low
     - 6.65
     - 7.75
     - 8.86
     - 6.96
     - 7.99
     - 9.03

At tt_room, Iref is 0.4906 uA at 1.2 V and 0.5582 uA at 1.32 V. VGS8 rises by 5 mV (0.3658 to 0.3708 V), so the voltage across Rref grows by 0.115 V. Of the five transistor sections, sf gives the lowest VGS8 for nfet_01v8_lvt, and with its nominal Rref it gives the highest current.

These runs leave out the mirrors and the rest of the op-amp, mismatch, and the unit heads of a series string (Rref is one piece of resistor). M8 has the width that puts Iref at 0.49 uA with 1.70 Mohm at tt_room, and the sizing script will choose its own.

Rref for the 1.32 V points
~~~~~~~~~~~~~~~~~~~~~~~~~~

The same driver was run with longer resistors (``benches/review/iref_supply.sh 1745``, ``1760`` and ``2050``). The doubled-tail figures are 17 Iref, worked out from the simulated Iref, and the highest locked corner is sf_hot at 1.2 V with nominal resistance in all four runs.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16 16 16

   * - Rref length (um)
     - Rref at tt, 27 C (Mohm)
     - Total at tt_room (uA)
     - Doubled tail at tt_room (uA)
     - Doubled tail at sf_hot (uA)
     - Highest total at 1.32 V, nominal resistance (uA)
     - Highest total at 1.32 V, low resistance (uA)
   * - 1708
     - 1.700
     - 6.87
     - 8.34
     - 8.82
     - 8.15
     - 9.50
   * - 1745
     - 1.737
     - 6.73
     - 8.17
     - 8.64
     - 7.99
     - 9.31
   * - 1760
     - 1.752
     - 6.68
     - 8.11
     - 8.57
     - 7.92
     - 9.23
   * - 2050
     - 2.041
     - 5.77
     - 7.01
     - 7.41
     - 6.85
     - 7.98

All the highest totals at 1.32 V are at sf_hot.

Proposed fix
~~~~~~~~~~~~

The 1.32 V crossings should be added as the case proposes, at 125 C for tt, ss and sf with nominal resistance and for ss, ff and sf with low resistance. The sizing script should print the total at 1.32 V for every corner. No limit is changed by this.

With the present reference, a longer Rref can bring the nominal-resistance points at 1.32 V within 8 uA, but the window is very narrow. At 1.737 Mohm the highest total is 7.99 uA and the doubled tail reads 8.17 uA at tt_room, just over the sizing test's 2 percent margin. At 1.752 Mohm the doubled tail already falls inside that margin. Interpolating between the runs, only lengths from about 1742 to 1748 um meet both, a window of about 0.3 percent in Rref. Mirror ratio errors and mismatch of that size would use it up, so Rref alone is not a robust fix.

The low-resistance points at 1.32 V need about 2.04 Mohm. The doubled tail then reads 7.41 uA at sf_hot, so tail_double would pass the supply_current row at every locked corner and escape. The healthy total can stay within 8 uA at every run while the fault is still caught only if the highest healthy Iref of all runs stays below 17/14 (1.21) times the highest Iref at the locked corners. The present reference gives 1.31 with the low-resistance points at 1.32 V, 1.12 with nominal resistance at 1.32 V and 1.16 with low resistance at 1.2 V. To keep the sizing test's 2 percent margin at tt_room as well, the highest Iref must stay below 1.190 times the tt_room value. The present reference gives 1.187 at 1.32 V with nominal resistance.

The recommendation for the sizing work is therefore a reference whose current depends only weakly on vdd, for example a self-biased current reference with a start-up circuit, or Rref fed from a regulated node instead of vdd. That removes the rise of 12 to 15 percent in Iref from 1.2 to 1.32 V. It does not remove the resistor corner. If the new reference keeps the present behaviour at 1.2 V, the low-resistance points still reach 1.23 times the tt_room current, above the 1.190 that the 2 percent margin allows. Note that a self-biased reference in weak inversion gives a current that rises with absolute temperature, so its hot corners need their own run. None of these alternatives has been simulated.
