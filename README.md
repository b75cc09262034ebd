# arasize

arasize sizes, draws and signs off analog sample memories on IHP SG13G2. Its first block is ARAM8, the eight-sample analog memory of one pixel of a focal-plane background-subtraction sensor. Each sample cell stores a voltage on cap_cmim capacitors, and the stored samples are read one at a time through an 8:1 read multiplexer and one PMOS source follower that drives 2 pF. The follower's n-well is tied to its source, so it has no body effect. Every device is an sg13_hv_nmos or sg13_hv_pmos at 3.3 V, the input range is 0.6 V to 2.4 V and the temperature range -20 °C to 85 °C.

## 1 Set-up

Two commands set up a fresh machine and run everything, from the repository's root.

The main job rebuilds the tables, the closed-form sizes and the refined sizes, writes the refined sizes into the schematics, netlists them with xschem, draws the layouts with klayout.db and signs them off:

    make all

The tests (pytest, then the build and a whole `signoff run`) pass with:

    make test

CI calls `.ci/run`, which installs the system and Python packages that these use, runs `make test` with an empty HOME and prints `signoff/pending`.

## 2 Tools

The project needs the tools below on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`).

| tool | use |
|---|---|
| signoff | the project's sign-off: the kit's KLayout DRC, LVS with Magic and netgen, extraction, benches and faults |
| xschem 3.4 | schematics, netlisted in batch |
| ngspice 45 | simulation with the kit's OSDI models |
| KLayout 0.30 | the kit's DRC and LVS decks; the `klayout` Python module draws the layouts |
| Python 3.11 | arasize, with numpy, scipy, pandas, matplotlib and pytest |
| Python 3.12 or later with venv | klayout-pex 0.6.12, which `make check-coupling` installs from PyPI into build/kpex/venv |

Only the last line of `signoff run signoff/aram8.toml`, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that everything that failed is still listed in `signoff/pending`, which holds every row, cell, view and fault that is not built or met yet.

## 3 Flow

The table below lists the stages that exist today.

| command | reads | writes |
|---|---|---|
| arasize characterise | kit models, signoff/aram8.limits.toml | tables/CORNER/{nmos,pmos,leakage,leakage_post,cap}.csv |
| arasize size | tables/, signoff/aram8.limits.toml | design/aram8.json with the closed-form sizes and the predicted figures |
| arasize refine | design/aram8.json, tables/, xschem/, benches/, signoff/aram8.limits.toml | build/refine/roundN/, design/aram8.refined.json and doc/reports/agreement.rst |
| arasize netlist | design/aram8.refined.json, xschem/*.sch, benches/*.sp | sizes in the schematics, bias, load and well in the benches, build/netlist/{aram_cell,aram_capunit,aram_array,aram8}.spice, and the LVS netlists build/netlist/lvs/{aram_cell,aram_capunit,aram_array,aram8}.spice |
| arasize layout | design/aram8.refined.json | build/gds/aram_cell.gds, build/gds/aram_capunit.gds, build/gds/aram_array.gds, build/gds/aram8.gds |
| make signoff | build/ | build/signoff/aram8/report.json |
| arasize lvs | build/gds/, build/netlist/lvs/ | build/lvs-klayout/{cell}/, one outcome line per drawn cell |
| arasize coupling NETLIST | an extracted aram_cell, aram_array or aram8, design/aram8.refined.json, for aram8 also build/netlist/aram8.spice | the couplings onto ST, or between every two ST nets, against their budgets |
| arasize sim DECK | a deck, signoff/aram8.limits.toml | build/sim/run/, figures on standard output |
| arasize offset | design/aram8.refined.json, tables/, signoff/aram8.limits.toml | build/offset/, predicted and sampled offset sigma |
| arasize droop NETLIST | an extracted or schematic aram8, build/gds/aram_cell.gds, benches/droop.sp, signoff/aram8.limits.toml | build/droop/, the netlist in both model modes and a run of each at every corner of the droop row, and with `--report` and `--figures` doc/reports/droop.rst and doc/reports/droop.csv |
| arasize writeread | benches/writeread.sp, build/netlist/aram8.spice, signoff/aram8.limits.toml | build/writeread/CORNER/, the worst error of each corner, and with `--report` doc/reports/writeread.rst |

`arasize characterise` sweeps the sg13_hv devices at every corner of the limits file, and their leakage also at 85 °C. It writes gm/ID, ID/W, gds/ID, vth and gate capacitance tables, the current's sensitivity to the drawn length and width, leakage into a held node, and the cap_cmim density. The leakage comes in both of the kit's model modes, leakage.csv with pre_layout=1 and leakage_post.csv with pre_layout=0, each saying its mode in a header line that the reader checks, with rows for the leakage of junction area and perimeter beyond the kit's default areas. `--workers N` sets the number of parallel ngspice runs, one thread each. `make tables` rewrites the committed tables. CI runs `make characterise` into build/tables, and signoff's rebuilt check compares the two. arasize/tables.py reads and interpolates them. doc/reports/characterisation.rst gives the grid, the run time and the cross-checks.

`arasize size` evaluates the closed forms of kT/C noise, pedestal, droop, settling, follower gain and INL, headroom, offset, supply current and area on the tables at every corner. It sizes the storage capacitor, the write gate and its half-size dummies, the select switch, the follower and its bias mirror so that every binding row holds with a margin of 1.25 at its worst corner, and prints a table of row, limit, prediction, worst corner and margin. The droop row takes, at each corner and held level, the larger of the two modes' leakage with the drawn junctions on ST added where they exceed the kit's default areas, because the silicon has the pre-layout mode's gate-induced drain leakage that extracted netlists drop (design review, S7), and the table prints both modes' droop. It writes design/aram8.json with the sizes and every row's figure at every corner. An infeasible specification is an error that names the row. `make design` rewrites the committed sizes file, and CI runs `make size` into build/design, which signoff's rebuilt check compares with it. doc/reports/sizing.rst gives the sizes, the predictions and their cross-checks.

`arasize refine` corrects the closed forms with the schematic benches and sizes again. Each round netlists the current sizes into copies of the schematics and benches in build/refine/roundN, and runs readback, pedestal (also with the dummies removed), droop at 85 °C, settle, supply, noise and 400 follower pairs at the corner that the closed form calls worst for each row, one ngspice thread a run and `--workers N` runs at a time. The ratio of simulated to predicted value of each signed quantity (time to 1 mV of each edge, pedestal at 0.6 V and 2.4 V, droop, follower gain, offset sigma and sampled noise) corrects its form when the prediction exceeds a tenth of the row's limit. COBYQA (scipy.optimize.minimize, at most 200 evaluations) then minimises the block's area over the unit capacitance and the widths of the write gate, select switch, follower finger and mirror unit, each rounded up to its grid, for the current lengths and counts and for each of them stepped once either way. The constraints are every binding row at a margin of 1.25, the write and select rules, the headroom rule and an offset sigma of at most 1.5 mV. Refinement stops when a round leaves every size in place. A round keeps the point it simulated when that point still holds every constraint under the new ratios and the optimum would save less than 1 % of the area, so that ratios measured a few grid steps apart do not move the sizes round after round. A fifth round, a failed run or an optimiser at its evaluation limit is an error. It prints the table of prediction against simulation and writes design/aram8.refined.json, which the netlist and layout stages read, and doc/reports/agreement.rst. `make refined` rewrites both, and CI runs `make refine` into build/, which signoff's rebuilt check compares with them.

The offset closed form holds the threshold, mobility, length and width terms of the kit's mismatch section. `arasize offset` compares it with one fixed-seed mismatch run of 40 follower pairs at the read point (`--mf-l` and `--mf-ng` try another follower, `--pairs` and `--seed` another sample).

The block schematic xschem/aram8.sch holds the eight cells, the capacitor array XA and the bias mirror, and xschem/aram8.sym is its symbol. The benches readback, pedestal, droop, settle, supply, mismatch, writeread, crosstalk and noise in benches/ instantiate aram8. Every binding figure is read at OUT, and the noise bench also probes the storage node of cell 0. signoff runs each at every corner of its row on the netlist that it extracts from build/gds/aram8.gds. For readback, pedestal, droop, settle, writeread, crosstalk and noise it then runs `python3 -m arasize.measure BENCH`, which reads the samples that the deck printed (and the settle or crosstalk waveform) from the run folder and prints the figures. doc/reports/benches.rst gives the benches, their run times, the figures on the schematic and the faults.

`make writeread-schematic`, which `make test` runs last, runs the write-and-read bench on the schematic netlist at tt, ss_cold and ff_hot through arasize's own runner (`arasize writeread`, one ngspice run a corner in parallel), writes doc/reports/writeread.rst and fails when a corner misses the 4 mV row. It holds the schematic to the acceptance test once signoff judges the row on the extracted netlist only.

`arasize layout` draws aram_cell and aram_capunit from the project's own primitives in klayout.db. The hv NMOS and the ntap ring carry no nSD, because the kit's KLayout LVS deck drops every gate under it. In aram_cell the follower sits in its own ntap ring on OUT, the NMOS switches in a ptap ring and the PMOS switches in an ntap ring on VDD. The well margins at the top and bottom edges are half of NW.b1, so cells can be stacked either way up, and the top pins (SEL, WR, ST) end half of Mn.b below the edge. ST runs on one Metal2 trunk from the follower's gate to its top pin, with no Metal3 track, and the ST columns of each write gate and its dummy are joined on Metal1 at the devices' feet. doc/reports/layout.rst gives the cells' checks and couplings.

aram_array holds the sixteen storage units, two a cell point-symmetric about the centre, inside a ring of dummy MIM strips on VSS. Every gap between units carries a VSS shield on TopMetal1 with a dummy MIM strip under it, and each ST drops through a hole in the Metal5 VSS plane to a Metal4 lane between VSS, then leaves on Metal2 at the array's lower edge. The unit size comes from the sizes file, and any count other than two units a cell is an error. doc/reports/array.rst gives its geometry, checks and couplings.

aram8 places the eight cells side by side, left to right in the order of their ST pins on the array's lower edge (cells 0, 4, 7, 3, 1, 5, 6, 2), inside one ptap ring on VSS, and aram_array above them. Each ST runs on Metal2 from its array pin to its cell's pin through a channel between the two, in a slot of a Metal2 VSS plane under a Metal3 VSS plane, turning at one of six levels so that no two routes cross. WR and SEL rise from the cells' top pins onto Metal4 tracks over the Metal3 plane and leave at the left side (cells 0, 4, 7 and 3) or the right side. The bias mirror sits in its own ntap ring under the array, above the array's bus band. The followers' shared n-well is tied to OUT only by the Via1 row of each cell's follower ring, so the body faults' patches move every tie. doc/reports/layout.rst gives the floorplan, the pins and the block's checks.

`make check-droop`, which `make test` runs right after signoff, stands in for signoff's droop row where the extraction cannot judge it. signoff's Magic extraction writes pre_layout=0 on every MOS, and in that mode the kit's hv PMOS model shortens its overlap length and with it the write gate's gate-induced drain leakage, so the extracted droop is about half the physical one and a halved storage capacitor still meets the 5 mV row (design review, S7). The step extracts aram8 with `signoff extract` and runs the droop bench on it at every corner of the row at 85 °C, once with pre_layout=0 as extracted and once with pre_layout=1 written on every MOS. Magic also lumps a junction that the drawing does not hold onto one terminal of a dummy on every ST (3.575 um2 in the extraction of 2026-12-23, doc/reports/layout.rst, section 4.7), so each source or drain on an ST net is paired with the island drawn in aram_cell (by kind and gate width), and the drawn area and perimeter replace any that lie more than 10 % away. It prints both modes side by side, writes doc/reports/droop.rst and doc/reports/droop.csv, and fails when the larger of the two modes' worst figures exceeds the row's limit. The fault cap_halved_physical must fail it.

`make lvs-klayout`, which `make test` runs after signoff, compares every cell that the layout stage draws with its LVS netlist (xschem's LVS mode, with the MOSFETs as M cards) on the kit's KLayout LVS deck in deep mode, and fails unless each run ends with "Comparison mode: PASS (netlists match)."

`make check-coupling`, which `make test` runs after it, extracts aram_cell, aram_array and aram8 with `signoff extract`. In the cell it holds the couplings of ST to their budgets: at most 0.3 fF to VIN, 0.05 fF to WR, and 0.1 fF between the WRB and WRD terms, each for 0.55 pF on ST and scaled to the least C_ST of the sizes file. In the array it prints the capacitance between every two of ST[0] to ST[7] and holds the largest pair to 310 ppm of that C_ST (0.17 fF at 0.55 pF). In the block it holds every pair of ST nets to 310 ppm, each ST to VIN to 545 ppm, the WRB and WRD terms of each cell to within 180 ppm and each ST to the WR net of its own cell to 90 ppm of C_ST (the cell's 0.05 fF at 0.55 pF, rounded down), taking the cell on each ST and its WR net from the schematic netlist. It runs the array's check again on klayout-pex's 2.5D extraction (`make check-coupling-kpex`), because signoff's Magic reads the nofill layers over the array as obstructions and loses the metal under them. klayout-pex 0.6.12 goes into its own environment, build/kpex/venv, under the first Python of 3.12 or later that the machine has, and the step fails when there is none. `arasize coupling` takes the check from the netlist's own .subckt, and fails when a coupling is over budget or the netlist cannot be read.

`arasize sim` runs one ngspice deck at one corner of the limits file. It adds the corner's model sections, the temperature and the options of the limits file's [spice] section to the deck, copies the kit's .spiceinit into the run folder and runs ngspice with one thread. A deck that sets its own models, temperature or options is refused, so that every simulation of the project uses the sign-off options. `--option gmin=1e-12` replaces one option for a study, and `--temp`, `--process` and `--cap` override the corner's temperature, MOS section and cap section.

The studies below run outside CI and are reported in doc/reports/.

| target | what it runs |
|---|---|
| make study-body | one cell read at nine levels with its follower well on OUT and on VSS, at the five corners |
| make study-gmin | one cell holding 2.4 V for 1 ms at three values of gmin and three temperatures |
| make study-edges | the pedestal bench with 1 ns and 10 ns edges on every control pin, at the five corners |
| make study-pedestal | the pedestal at ST split into the write gate's step and the select cycle's residue, with and without the dummies, at tt and ff_hot |
| make study-offset | the offset closed form against 40 and 400 follower pairs at two seeds, at the sized follower and at 40/0.4 um, at tt and ff_hot |
| make study-tolerance | the alternating pattern held over sixteen read cycles at tt, at the limits file's tolerances, at reltol=1e-5 with chgtol=1e-18, and at ngspice's defaults |
| make study-shields | the array's ST-to-ST coupling from Magic and from klayout-pex 2.5D, and from klayout-pex on a copy with tests/faults/shields_deleted.patch applied, which must fail |
| make crossings | the settle bench at every MOS corner with its cap corner at -20 °C and 85 °C, and ss and ff against the other cap corner, all at 3.3 V |

## 4 Repository

| path | contents |
|---|---|
| arasize/ | the package: kit, sizes file, capacitor, kit model constants, characterisation and its tables' reader, closed forms and sizing, follower-pair offset runs, ngspice runner, bench figures, schematic, layout, the KLayout LVS step, the ST coupling check, command line |
| tables/ | characterisation tables per corner, generated by `arasize characterise` |
| design/ | aram8.json with the sizes and predicted figures, generated by `arasize size` |
| xschem/ | schematics and symbols |
| benches/ | the block's bench decks, benches/studies for the one-cell studies |
| signoff/ | aram8.toml, the locked limits, pending |
| tests/ | pytest tests, tests/cases for own inputs, tests/fixtures for files from elsewhere, tests/faults |
| doc/ | design review table and short reports |
