.. ==============================================================================
.. layout.rst   cell, storage unit and block layouts and their checks
.. ==============================================================================

ARAM8 layouts
=============

1 Design
--------

``arasize layout`` draws aram_cell, aram_capunit, aram_array and the block
aram8 with klayout.db from the
project's own primitives for the hv MOS, cap_cmim, contacts and vias and the
guard rings. No kit PCell is used. The hv NMOS and the ntap ring draw no nSD,
as the kit's nmosHV and ntap1 do not, because the kit's KLayout LVS deck
drops every gate under drawn nSD. Each gate finger is placed by its left
edge, so a length on an odd 5 nm step is drawn at exactly that length.

aram_cell holds three rows, bottom up: the follower MF in its own ntap ring
on OUT, the NMOS switches and select in a ptap ring on VSS, and the PMOS
switches in an ntap ring on VDD. The well margins at the top and bottom edges
are half of NW.b1 (0.9 um), so cells stack either way up without a well
spacing fault, and the top pins SEL, WR and ST end half of Mn.b below the
edge, so that two cells stacked top to top keep them apart. At the refined
sizes the cell is 10.21 um by 18.825 um.

OUT is a Metal2 bus across the whole cell over the bottom side of the
follower's ring, and MF's source columns reach it through one Via1 each. The
ring's own Metal1 meets the bus only through a row of Via1 drawn by
``_well_tie``, which is the one place where the follower n-well is tied. The
body faults replace that row with a Metal1 bridge to the VSS strap
(body_to_ground) or a Metal2 line to the VDD strap (body_to_vdd), so a patch
moves the tie of every cell in the block at once.

Every coupling onto a held ST stays, because its charge is conserved, so ST
is routed apart from the lines that move. ST has no Metal3 track. It runs on
one Metal2 trunk from the follower's gate bar to the ST pin, the write gates
MWN and MWP sit with their ST columns on the trunk, and the ST columns of each
write gate and its dummy are joined on Metal1 beyond the devices' feet, away
from the gate lines. A VSS shield in the ptap ring and a VDD shield in the
ntap ring run beside the trunk on Metal2, between it and the dummies' gate
lines. The only lines next to the trunk are the write gates' own gate lines,
WRD below the tracks and WRB above them, which are drawn alike.

The sixteen aram_capunit cells of the block sit in aram_array, whose
geometry, checks and couplings are given in *ARAM8 capacitor array*.

2 Checks
--------

The table below gives the checks of both cells at the committed sizes, run
on 2026-12-22. The kit's full DRC deck ran with every table and its extra
rules, and without the density rules, which apply only to a finished tile.

==========================================  ===========  ============  =========================
check                                       aram_cell    aram_capunit  run
==========================================  ===========  ============  =========================
signoff DRC (kit's KLayout deck)            clean        clean         ``signoff run --only
                                                                       drc,lvs``, 12 s for both
signoff LVS (Magic and netgen)              match        match         same run, 2 s
kit's full DRC deck, run_drc.py             0 errors,    0 errors,     run_drc.py --no_density
--no_density                                17.1 s       14.3 s
kit's KLayout LVS deck, deep mode           PASS, 6.0 s  PASS, 6.2 s   ``make lvs-klayout`` in
                                                                       ``.ci/run``, side by side
==========================================  ===========  ============  =========================

The fault width_drawn draws MS 0.1 um wider per finger than its schematic. In
the faults check of the same ``.ci/run``, ``make lvs-klayout`` failed on
aram_cell with the deck's line "Comparison mode: FAIL (netlists do not
match)." (MS extracted at 0.7 um against 0.6 um).

tests/test_layout.py draws a column of four cells (the same way up, top to
top and bottom to bottom) and a row of three (side by side and mirrored right
to right) and runs the kit's deck on it without the density rules. It is
clean, and the same stack with every seam pulled in by 0.01 um fails NW.b1.
With the old margins of half of NW.b the stack failed NW.b1 at the seam of
two cells the same way up.

3 Couplings onto ST
-------------------

``make check-coupling`` extracts aram_cell with ``signoff extract`` (Magic)
and holds the couplings of ST against their budgets. The budgets are set for
0.55 pF on ST and scaled to the least C_ST of design/aram8.json, 0.525 pF at
sf_hot. The error column is the coupling times a 1.8 V step over that C_ST.
The table below compares the landed cell of main at bfa8a8f, extracted the
same way on 2026-12-22, with ``make check-coupling`` of the same day.

=================  ===========  ============  ==============  =============
coupling of ST     budget       before        now             error now
=================  ===========  ============  ==============  =============
to VIN             0.286 fF     0.915 fF      0.239 fF        0.82 mV
to WR              0.048 fF     0.025 fF      0.030 fF        0.10 mV
to WRB             -            1.092 fF      0.363 fF        -
to WRD             -            1.788 fF      0.327 fF        -
WRB minus WRD      0.095 fF     0.695 fF      0.036 fF        0.12 mV
=================  ===========  ============  ==============  =============

The figures come from one extractor. klayout-pex, the second extraction of
these couplings, is not run yet and is listed under flow:kpex in
signoff/pending. The couplings of ST in the whole block are given in
section 4.4.

4 Block
-------

4.1 Floorplan
~~~~~~~~~~~~~

aram8 places the eight cells side by side in one row, aram_array above them
and the bias mirror under the array. The cells sit beside the array, not
under it, because the array's ST lanes run on Metal4 in slots of its Metal4
VSS plane, open from below, and the cells carry VIN and the write strobes on
Metal3. Under the array every cell would put VIN, WRB and WRD across every
ST lane. The mirror has no such line, since VDD and IBIAS are steady and
OUT returns to a cell's own level whenever that cell is read, so it sits
under the array above the array's bus band, where nothing of the array lies
below Metal4.

The cells are placed left to right in the order of their ST pins on the
array's lower edge, cells 0, 4, 7, 3, 1, 5, 6 and 2, so that no two ST routes
cross. Each ST leaves its array pin on Metal2, turns at one of six levels and
drops to its cell's ST pin. A route turns above every route whose run its
upper leg meets and below every route whose run its lower leg meets, and the
array is placed along the row where the fewest levels are needed
(``aram8.levels`` and ``aram8.array_offset``). The routes lie in slots of a
Metal2 VSS plane, 0.6 um from it on each side, under a Metal3 VSS plane, so
every ST has VSS on both sides and above it in the channel. WR and SEL rise
from the cells' top pins onto Metal4 tracks over the Metal3 plane and leave
at the block's sides. Their landings sit just over the cells' pins, and a
line of the Metal2 plane runs between them and the lowest ST run, so that no
ST passes a strobe without VSS between.

The table below gives the outline at the refined sizes.

===============================  =========  ==========  =========
part                             width, um  height, um  area, um2
===============================  =========  ==========  =========
aram8                            86.48      119.525     10337
aram_array                       77.11      88.735      6842
cell row with the block ring     84.08      19.725      1658
channel between cells and array  84.08      11.10       933
sizer's estimate, area row       -          -           7711
===============================  =========  ==========  =========

The sizer's estimate, the area row of the refined sizes file, takes a square
array without shields or drop gaps and a routing factor, so the drawn block is 1.34 times larger. The area stretch row
(0.01 mm2) is missed by 3.4 % and is listed in signoff/pending.

4.2 Rings and wells
~~~~~~~~~~~~~~~~~~~

One closed ptap ring on VSS holds all eight cells, so every write gate and
dummy sits inside it as well as inside its cell's own ptap ring, and each PMOS
switch sits in its cell's ntap ring on VDD. The cells' VSS straps end on the
ring's sides, and the channel's Metal2 plane is tied to its top side by a row
of Via1. The followers' wells abut into one n-well on OUT, which is tied only
by each cell's own Via1 row. Nothing at block level touches that well: the
mirror has its own n-well and ntap ring on VDD under the array, and its OUT
drains reach the cells' OUT bus through a Metal2 trunk left of the ring.

4.3 Pins
~~~~~~~~

Every port of xschem/aram8.sym is labelled on metal in the top cell, as the
table below gives.

==============================  ======  =================================
pin                             metal   place
==============================  ======  =================================
VIN                             Metal3  right side, the cells' VIN strap
OUT                             Metal2  right side, the cells' OUT bus
WR[k], SEL[k] of cells 0 4 7 3  Metal4  left side, one track each
WR[k], SEL[k] of cells 1 5 6 2  Metal4  right side, one track each
IBIAS                           Metal3  left side, the mirror's gate line
VDD                             Metal2  left trunk beside the mirror
VSS                             Metal1  the block ring's left side
==============================  ======  =================================

The top cell also labels ST[0] to ST[7] on their channel routes, so that the
noise testbench can probe them on the extracted netlist.

4.4 Checks and couplings
~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the block's layout checks. Those of signoff and of
``make lvs-klayout`` come from the ``.ci/run`` of commit 6dd67a1 on
2026-12-23 on two cores. The kit's full deck was run outside CI on the same
GDS on the same day (01:29 UTC).

============================================  =========  ================
check                                         aram8      time
============================================  =========  ================
signoff DRC (kit's KLayout deck)              clean      62 s, four cells
signoff LVS (Magic and netgen)                match      2 s, four cells
signoff PEX                                   extracted  2 s, four cells
kit's full DRC deck, run_drc.py --no_density  0 errors   46 s, outside CI
kit's KLayout LVS deck, deep mode             PASS       6.5 s
============================================  =========  ================

``make check-coupling`` holds the couplings of every ST in signoff's
extraction of aram8 to the budgets of the plan, taken as fractions of the
least C_ST of the refined sizes file (0.508 pF at sf_hot), and to the cell's
own budget for its WR pin. klayout-pex 0.6.12 (2.5D) was run once outside CI
on the same GDS on 2026-12-23 as a second extraction. Magic loses the metal under the array's nofill layers
(*ARAM8 capacitor array*, section 5), so its figures for the lanes under
the array lie low. The table below gives the largest coupling of each kind.

========================  ===================  ======================  ======================
coupling onto one ST      budget               Magic                   klayout-pex
========================  ===================  ======================  ======================
another ST, largest pair  0.1575 fF (310 ppm)  0.0026 fF, ST[0]-ST[4]  0.0448 fF, ST[5]-ST[6]
VIN                       0.2769 fF (545 ppm)  0.2405 fF, ST[7]        0.1505 fF, ST[2]
WRB minus WRD             0.0914 fF (180 ppm)  0.0382 fF, ST[7]        not read
its own cell's WR         0.0457 fF (90 ppm)   0.0434 fF, ST[2]        0.0266 fF, ST[2]
IBIAS (no budget)         -                    0.136 fF, ST[6]         0.325 fF, ST[7]
========================  ===================  ======================  ======================

Each ST takes 0.2402 to 0.2405 fF from VIN in the block, against 0.2401 fF
in the lone cell, so the block's own wiring adds less than 0.001 fF to VIN.
klayout-pex puts 0.0448 fF between the ST nets of every two cells that sit
side by side, where Magic puts 0.0026 fF, and both lie well under the
budget. The comparison of the two extractors is left to the klayout-pex
step. The IBIAS term comes from the lanes of ST[6] and ST[7] over the
mirror's gate line. IBIAS is held by the mirror's reference, so the term adds to C_ST and
moves no held sample.

4.5 Rows on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff now simulates every row on its extraction of aram8 at every corner
of the row, and the offset row over 40 mismatch samples. The table below
gives each row's worst figure from the ``.ci/run`` of commit 504f147 on
2026-12-23 beside the schematic's figure from the sign-off run of
2026-12-22. The refinement of 2026-12-23 moved the follower finger from
6.705 um to 6.665 um, the select switch from 0.6 um to 0.605 um and the
mirror unit from 31.53 um to 31.695 um between the two. Every binding row
holds.

===========  =========  =====================  ====================
row          limit      extracted, worst       schematic, worst
===========  =========  =====================  ====================
inl          4 mV       0.809 mV, ss_cold      0.796 mV, ss_cold
gain         0.95-1.01  0.99751 to 0.99788     0.99745 to 0.99781
pedestal     3 mV       0.23 mV, ss_cold       0.68 mV, sf_hot
droop        5 mV       2.22 mV, ff_hot        3.94 mV, ff_hot
offset       2 mV       1.205 mV (sigma), tt   1.317 mV (sigma), tt
settle_rise  1 mV       0.00036 mV, sf_hot     0.0014 mV, ff_hot
settle_fall  1 mV       0.0019 mV, ff_hot      0.0058 mV, sf_hot
current      20 uA      12.09 uA, ff_hot       12.10 uA, ff_hot
writeread    4 mV       1.296 mV, ff_hot       0.504 mV, ff_hot
crosstalk    60 dB      65.2 dB, ff_hot        143.9 dB, worst
noise        300 uV     142.3 uV, sf_hot       145.7 uV, sf_hot
area         10000 um2  10337 um2              -
===========  =========  =====================  ====================

The droop and the pedestal fall on the extracted netlist because Magic
writes pre_layout=0 on every device, and in that mode the kit's hv PMOS
model shortens the overlap length, which lowers both the overlap charge and
the gate-induced drain leakage of the write gate. Magic also lumps a junction
that the drawing does not hold onto one dummy of every ST, in this
extraction the p-type dummy of ST[0], which raises the held 0.6 V sample by
about 0.5 mV. The pre-layout droop with the drawn junctions is the physical
one (design review, S7), and section 4.7 gives it on the same extraction.
The write-and-read error rises from 0.50 to 1.30 mV. The 0.24 fF from VIN
onto each ST over 0.508 pF moves a held cell by 0.47 mV for each volt that
VIN lies from its written level, so by 0.85 mV across the alternating
pattern's 1.8 V, and 0.50 mV plus 0.85 mV gives 1.35 mV. The crosstalk row
falls from 144 dB to 65 dB for the same reason, since the schematic models
hold no capacitance from VIN to ST. The offset sigma over the same 40 seeds
was 1.486 mV on the first layout of the block, with the mirror below the
cells, and 1.322 mV on the layout of commit 6dd67a1, so the 40-sample figure
moves between extractions by about its own sampling error (11 %).

4.6 Faults on the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block fault is a patch against the schematic and the layout code,
applied by signoff to a copy that is netlisted and drawn again
(``make netlist layout``), so that its row is judged on the extraction of the
patched block. cap_halved halves the unit in the refined sizes file, so
the array is drawn at the halved unit, no_dummies drops MDN and MDP from the
cell's layout, and the body faults replace each cell's tie row by a bridge to
VSS or a line to VDD. cap_halved_physical applies the cap_halved patch and
runs ``make check-droop`` on the copy (section 4.7). The table below gives
the faults check of the ``.ci/run`` of commit 504f147 on 2026-12-23.

===================  =============  ================================  ========================
fault                check          figure with the fault, extracted  result
===================  =============  ================================  ========================
cap_halved           spec:droop     1.85 to 4.09 mV, 4.09 at ff_hot   missed, listed
cap_halved_physical  check-droop    DROOP FAIL                        caught
no_dummies           spec:pedestal  2.59 to 3.68 mV                   caught at 3 of 5 corners
body_to_ground       spec:inl       3.37 to 6.46 mV                   caught at 4 of 5 corners
body_to_ground_gain  spec:gain      0.0024 to 0.0043                  caught at every corner
body_to_vdd          spec:inl       14.68 to 15.80 mV                 caught at every corner
body_to_vdd_gain     spec:gain      0.722 to 0.734                    caught at every corner
===================  =============  ================================  ========================

cap_halved is missed on signoff's extraction, because the droop there is
the one of the post-layout model mode with Magic's junctions (2.22 mV with
the full CS, 4.09 mV with half of it), where the schematic gives 3.94 and
7.39 mV. The storage capacitor is not shrunk to make it fail. The miss stays
listed in signoff/pending as a tool row, and ``make check-droop`` stands in.
On the same sources it reads 6.78 mV at ff_hot for the halved copy in the
pre-layout mode (section 4.7), so cap_halved_physical is caught.

4.7 Droop in both model modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's extraction writes pre_layout=0 on every MOS. In that mode the kit's
hv PMOS model shortens its overlap length from 34.7 nm to 10.7 nm, and the
gate-induced drain leakage of the write gate falls with it. One write gate
off at ff and 85 C, ST at 0.6 V and VIN at 2.4 V, leaks 1.504 pA in the
pre-layout mode and 0.571 pA in the post-layout mode (the leakage tables of
``make tables`` of 2026-12-23). The silicon is the same in both modes, so the
pre-layout figure is the physical one (design review, S7).
``make check-droop`` therefore runs the droop bench on signoff's extraction
of aram8 with pre_layout=1 written on every MOS, beside the extraction as it
is, and holds the larger of the two to the row.

The table below gives the junctions on one storage node, area in um2 and
perimeter in um: as drawn in aram_cell (``arasize.junctions`` on
build/gds/aram_cell.gds), as klayout-pex 0.6.12 (2.5D engine) extracts them
on every ST of aram8, and as signoff's Magic extraction writes them.

====================  ============  ============  ==============================
terminal on ST        drawn         klayout-pex   Magic
====================  ============  ============  ==============================
MWP drain, p+         0.219, 1.93   0.219, 1.93   0.219, 1.93
MDP, both sides, p+   0.1095, 1.33  0.1095, 1.33  0.1095, 1.33 and 3.575, 28.79
                                                  or 0, 0
MWN drain, n+         0.204, 1.88   0.204, 1.88   0.204, 1.88
MDN, both sides, n+   0.102, 1.28   0.102, 1.28   0.102, 1.28 and 3.575, 28.79
                                                  or 0, 0
====================  ============  ============  ==============================

Magic writes 3.575 um2 and 28.79 um on one side of one dummy on every
storage node, and as=0 on one side of the other dummy, for which the kit's
subcircuit takes its default areas. The six drawn islands on ST hold
0.846 um2 together, so no drawn junction matches that figure. The dummy that
carries it changes between extractions. The block of commit 6dd67a1 had it on
the n-type dummy of ST[0], and the block of commit e39cc0d on the p-type
dummy of ST[0], ST[4] and ST[5] and the n-type dummy of the other five. Every
such terminal lies more than 10 % from its island, so ``make check-droop``
writes the drawn area and perimeter in its place.

The table below gives the worst droop of the bench at each corner of the row
at 85 C, in mV, in the post-layout and the pre-layout mode. The figures come
from runs of ``arasize droop`` outside CI on 2026-12-23, on the sources of
commit e39cc0d: the schematic netlist, signoff's extraction with Magic's
areas as written (``--areas written``), the same extraction with the drawn
areas (``make check-droop``), and a copy with cap_halved applied, checked by
``make check-droop``.

=======  ===========  ============  ============  ============
corner   schematic    Magic areas   drawn areas   cap_halved
=======  ===========  ============  ============  ============
tt       0.72 / 0.89  1.17 / 1.33   0.68 / 0.85   1.30 / 1.53
ss_cold  0.54 / 0.54  0.96 / 0.96   0.51 / 0.51   0.98 / 0.97
ff_hot   1.76 / 3.94  2.22 / 4.29   1.68 / 3.77   3.07 / 6.78
fs_cold  0.56 / 0.59  0.98 / 1.00   0.53 / 0.55   1.03 / 1.03
sf_hot   1.04 / 1.70  1.52 / 2.16   0.98 / 1.63   1.85 / 2.88
=======  ===========  ============  ============  ============

Every worst figure is the 0.6 V sample under VIN at 2.4 V. The lumped p+
junction on ST[0] raises that sample by about 0.5 mV at every corner, and the
drawn areas remove it. The junction rows of the leakage tables give 0.239 pA
for its excess area and perimeter at ff and 85 C, 0.53 mV over 1 ms on
0.454 pF, against 0.54 mV (post-layout) and 0.52 mV (pre-layout) simulated.
On the block of commit 6dd67a1 the lump sat on the n-type dummy of ST[0],
where the rows give -0.025 pA, -0.054 mV, against -0.06 and -0.08 mV
simulated (runs of ``arasize droop`` outside CI, 2026-12-23). The lump's
own junction capacitance, 2.3 fF (p+) or 2.9 fF (n+), slows the rest of the
droop by about 0.6 %, and tests/test_droop.py holds a stand-in block to the
current and the capacitance together, for a lump on either dummy, within
5 %.

The table below sets the sizer's droop of the refined sizes
(design/aram8.refined.json) beside the schematic bench of the same runs, in
mV, post-layout / pre-layout mode.

=======  =============  =============
corner   sizer          schematic
=======  =============  =============
tt       0.713 / 0.900  0.72 / 0.89
ss_cold  0.540 / 0.544  0.54 / 0.54
ff_hot   1.767 / 4.047  1.76 / 3.94
fs_cold  0.567 / 0.593  0.56 / 0.59
sf_hot   1.036 / 1.739  1.04 / 1.70
=======  =============  =============

The sizer lies within 3 % of the bench at every corner in both modes. The
design figure is the pre-layout droop with the drawn areas, 3.77 mV at
ff_hot, a margin of 1.33. A halved CS reads 6.78 mV in the
pre-layout mode, so ``make check-droop`` catches cap_halved as the fault
cap_halved_physical, while the post-layout mode, which signoff's droop row
judges, reads only 3.07 mV.
