# tiara-pairs

tiara-pairs is a library of matched-device layout generators for SKY130 and, built from them, two micropower two-stage Miller op-amps (an NMOS-input one and its PMOS-input dual) for the housekeeping ASIC of a LEO satellite. The op-amps draw under 8 uA from 1.2 V, drive 5 pF, and must keep their gain and bandwidth while total ionizing dose shifts the transistor thresholds.

Every layout is drawn by the project's own Python generators (gdstk) and netlisted from the same parameters. Nothing is copied from the kit's cells or PCells.

| Generator | Draws | Cells |
|---|---|---|
| `fet` | one nfet_01v8_lvt or pfet_01v8_lvt, multi-finger, with its own ring | fet_n, fet_p, fet_n_min, fet_p_min |
| `guard` | p-tap ring, or n-well with n-tap ring | every cell |
| `pair` | common-centroid ABBA pair with end dummies | pair_n, pair_p, pair_n_min, pair_p_min |
| `mirror` | interdigitated 1:k or 1:k:m mirror with end dummies, in one row or two about a common centroid | mirror_n, mirror_p, mirror_n_min, mirror_p_min, mirror3_n, mirror2_n |
| `mim` | square array of cap_mim_m3_1 units, tops on met4 and bottoms on met3 | mim_1p, mim_min, mim3 |
| `resistor` | res_high_po_0p35 units in series on li, with end dummies | res_200k, res_min, res3_bare |

Every listed cell passes drc, lvs and pex in `signoff run signoff/primitives.toml`, and that configuration ends `SIGNOFF PASS`. Its benches measure pair offset, mirror ratio, MiM capacitance and resistance, and the `vth_shift` command bench proves on fet_n and fet_p that a gate-series source is the same threshold shift as the kit's delvto. The netlist reader behind it (`tiara.netlist.reader`) puts a gate-series source on every fet of an extracted netlist, for the op-amps' threshold-shift grid, and finds the fingers of one device by the base names of their nets, as an rc extraction splits them.

The NMOS-input op-amp is sized by code (`tiara.sizing`) from gm/Id tables that ngspice makes of single fingers of the kit's lvt devices at every locked corner, and from a parasitic budget: the capacitance of each of the op-amp's primitives, drawn at its sizes and extracted with `signoff extract`, and a routing allowance for each net. The code places the design in the supply and resistor window, refuses a size that fails its headroom, second-pole or current checks, and writes the schematic `cells/opamp_nmos.spice`, one kit instance a finger as Magic extracts it, from the chosen sizes in `cells/opamp_nmos.toml`. `signoff run signoff/opamp_nmos.toml` signs off that schematic with the ac testbench at the fifteen locked corners (supply current, and DC gain, unity-gain frequency and phase margin of the loop gain measured by double injection at INN, supply rejection and noise), with the bias testbench, which finds the fingers of the tail device by their nets and prints the tail current, with the tid testbench, which moves every threshold over the 35-point grid of the specification through gate-series sources and prints the least unity-gain frequency and DC gain over the grid, with the tran testbench, which prints the distortion of a 0.4 V peak sine in the inverting unity-gain circuit (thd) and in the follower (thd_follower) and the slew rate and settling time of a 0.4 V step, with the offset testbench on 40 fixed-seed mismatch samples at tt_room, and with the cc_third, tail_double and input_w_half faults. `make mc` runs the offset testbench on the extracted layout, 500 samples at every corner, and writes the table in `doc/mc_opamp_nmos.rst`. `make crossings` runs the ac testbench at the forty corner crossings of supply, temperature and passives and the start-up from a zero-volt supply, and writes `doc/crossings_table.rst`.

The op-amp's layout (`tiara.layout.opamp`) places the same seven primitive instances as references in one top cell and draws only the wiring between them, so a change of size moves the layout and the schematic together. It is 82 um by 97 um. `signoff run signoff/opamp_nmos.toml` runs drc, lvs and pex on it and judges every row on the extracted netlist as well as on the schematic, with the out_short and guard_removed faults of the layout. `make build` extracts the layout with `signoff extract` and parasitics rc, and joins the pieces of VDD and VSS at their ports (`tiara.netlist.supplies`), because Magic's mesh of the supply rings makes every simulation about fifty times slower and changes no figure. The layout check (`python3 -m tiara.checks.layout`) runs on the flattened op-amp as on each primitive.

The PMOS-input dual (`opamp_pmos`) is sized by the same code with the polarity as a parameter: a pfet_01v8_lvt pair in 8 um fingers with its n-well on VDD, an nfet load mirror and second stage, and pfet current sources on a pfet diode that an nfet copy of Iref feeds. The search also covers the pair's length and the load's length, and prints both floors of the input window (VSD5 and VSD1) at the worst grid point of every corner. `python -m tiara.sizing opamp_pmos` exits 1 while no size keeps the tail's floor on the threshold-shift grid at the slow cold corners, and prints the size that it keeps. The dual's layout is drawn by the same `tiara.layout.opamp` with the polarity as a parameter: the same instances with their types swapped, an nfet mirror that copies Iref (M8, M9), and the pfet sources M10, M5 and M7 in the two-row p mirror that `signoff/primitives.toml` signs off as mirror2_p. It is 91 um by 114 um. `signoff run signoff/opamp_pmos.toml` runs drc, lvs and pex on it, judges every row on its extracted netlist and on the schematic `cells/opamp_pmos.spice` with the ac, bias, offset, tid and tran testbenches at the fifteen locked corners, and plants the out_short, guard_removed, cc_third, tail_double and input_w_half faults. It ends `SIGNOFF OPEN` while a row of the dual stands in `signoff/pending`.

The open items, with their reasons, are listed in `signoff/pending`.

## Set-up and use

You need Python 3.11, GNU Make, ngspice, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project needs `signoff` as a tool. It is not part of this repository.

| Command | Does |
|---|---|
| `make test` | installs the Python dependencies (gdstk, jinja2, numpy, scipy, klayout, pytest, matplotlib) and runs the tests |
| `make` | builds every layout and netlist under `build/` from source and runs `signoff run` on each configuration in `signoff/` |
| `make tables` | writes the gm/Id and passive tables of every corner to `build/gmid` (ngspice, one run a corner) |
| `make parts` | draws an op-amp's primitives at its committed sizes, extracts them with `signoff extract` and writes their capacitance table to `build/parts/BLOCK` (`BLOCK=opamp_nmos` by default, or `BLOCK=opamp_pmos`) |
| `make sizing` | runs `make tables` and `make parts`, sizes the op-amp named by `BLOCK` on its parasitic budget, prints the budget and its predicted figures at every corner and rewrites `cells/BLOCK.toml`; run it again while it says that the parts were drawn at other sizes |
| `make schematic` | rewrites `cells/opamp_nmos.spice` and `cells/opamp_pmos.spice` from their sizes |
| `make simulated` | runs each op-amp's ac and bias testbenches with `signoff sim` and prints the sizing's prediction against them at every corner (after `make tables`) |
| `make decks` | writes the dual's testbenches in `benches/opamp_pmos/` from the NMOS-input op-amp's |
| `make offset` | runs the op-amp's offset testbench on 40 mismatch samples at tt_room and prints the offset spread that the sizing predicts from the kit's mismatch coefficients against it (after `make tables`) |
| `make mc` | runs the offset testbench on the extracted layout, 500 mismatch samples at each of the fifteen corners, on every core (`make mc JOBS=N` for fewer), and rewrites `doc/mc_opamp_nmos.rst`; `make mc BLOCK=opamp_pmos` rewrites `doc/mc_opamp_pmos.rst` from the dual's extracted layout |
| `make compare` | runs the op-amp's ac, bias, offset, tid and tran testbenches on the schematic and on the extracted layout at every corner and rewrites `doc/BLOCK_compare.rst`, every row side by side with its change |
| `make parasitics` | runs the ac and tran testbenches on the schematic, on the extracted layout and on three netlists between them (the schematic with the plate couplings, the layout without capacitors, the layout without junctions) and rewrites `doc/BLOCK_parasitics.rst`; on the dual the tran testbench leaves out the netlist without capacitors, where it does not finish within signoff's 30 minutes a run at four corners |
| `make bode` | runs the ac testbench at tt_room and fs_hot and redraws `doc/opamp_nmos_bode.png` |
| `make tid` | runs the tid testbench at every corner and rewrites the grid table, heat map and point table in `doc/`, named after the op-amp that `BLOCK` names |
| `make study` | runs the tid testbench of both op-amps on their extracted layouts at every corner, again past the specification's grid (nfet -200 to +100 mV, pfet 0 to +200 mV) at the corners of each op-amp's worst points, and the dual's at vcm = 0.4 V, then rewrites `doc/study.rst`, which ranks both op-amps by their worst grid point and names the mechanism there; it took 6.2 minutes on 8 cores at commit 8404c9f and is not part of CI |
| `make crossings` | runs the ac testbench at every corner crossing and the start-up testbench, rewrites `doc/crossings_table.rst` and `doc/crossings_placement.txt`, and stops with an error while a crossing misses a row; it runs `make tables` and `make parts` first. With `BLOCK=opamp_pmos` it runs the dual's testbenches and writes `doc/opamp_pmos_crossings_table.rst` and `doc/opamp_pmos_crossings_placement.txt` |
| `make budget` | prints the sizing's parasitic budget of each op-amp net against the capacitance extracted from the whole op-amp layout, writes it to `doc/BLOCK_budget.txt` and stops with an error while a net is over its budget (`BLOCK=opamp_nmos` by default, or `BLOCK=opamp_pmos`) |
| `make floorplan` | rewrites the op-amp's instance table `doc/BLOCK_floorplan.rst` and its picture `doc/BLOCK_layout.png` (KLayout with the kit's layer colours), for `BLOCK=opamp_nmos` by default or `BLOCK=opamp_pmos` |

Sign-off compares the locked specification in `signoff/` with the one in `../shared/lock`, so keep the project beside that folder. A run's verdict is its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. A run such as `signoff run signoff/opamp_pmos.toml` ends `SIGNOFF OPEN` while a row that it judges is still listed in `signoff/pending`, which lists those rows and everything else not built yet.

`make cells` copies the netlists of a fresh build into `cells/`, where they are committed. Sign-off compares the two copies. After `make sizing`, run `make schematic` to write the op-amp's schematic from its new sizes.

## Layout

| Path | Holds |
|---|---|
| `tiara/kit.py` | layers, rules and size floors, read from the kit's own files |
| `tiara/ngspice.py` | ngspice runs, deck templates and the log checks |
| `tiara/layout/` | one module for each generator, and the op-amp's floorplan and wiring (`opamp`) |
| `tiara/netlist/` | the subcircuit writer with its jinja2 template, the netlist reader, and the joining of supply meshes in an extracted netlist |
| `tiara/build.py` | the list of cells and their parameters |
| `tiara/sizing/` | gm/Id characterisation, the op-amp's primitive instances (`parts`) and their parasitic budget, the budget against the extracted layout (`extracted`), the operating point and loop model, the sizing command, its comparison with simulation and the schematic writer |
| `tiara/benches/` | the command benches (vth_shift, and the op-amp's bias and tid) and the tran testbench's post script (`waveform`) |
| `tiara/study/` | the threshold-shift study of both op-amps: the grid runs, their ranking and breaking points (`grid`), the split of a figure's change by mechanism (`mechanism`) and the page (`report`) |
| `tiara/views/` | the Bode plot of the op-amp's loop, the Monte Carlo offset table, the threshold-shift grid views, the crossing configuration and table, the layout's instance table and picture, the schematic against the extracted layout (`compare`) and its change split by kind of parasitic (`parasitics`) |
| `benches/` | ngspice testbenches (pair, mirror, passive, and the op-amp's ac, tran, start-up and offset), the dual's decks and their writer in `benches/opamp_pmos/`, and the vth_shift, bias, tid and gm/Id deck templates |
| `cells/` | generated netlists and both op-amps' sizes, committed |
| `signoff/` | sign-off configurations, the locked specification and `pending`; `signoff/crossings/` holds the generated crossing configuration and `signoff/extract/` the configuration of the op-amp's rc extraction |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with own inputs in `tests/cases/` |

The packages import one way, from `kit`, `ngspice` and `results` at the bottom through `netlist`, `layout` and `sizing` to `benches` and `views`. `tests/test_imports.py` fails on an import that runs back.

The guides in `doc/` give the generators' parameters and ports (Primitives), the threshold-shift method (Threshold-shift method) the NMOS-input op-amp with its sizing (NMOS-input op-amp), its PMOS-input dual (PMOS-input dual), the Monte Carlo offset table of each op-amp (Input offset of opamp_nmos over 500 mismatch samples, and of opamp_pmos), and the NMOS-input op-amp's runs at the corner crossings (Corner crossings of opamp_nmos). The dual's crossings are on its own page.
