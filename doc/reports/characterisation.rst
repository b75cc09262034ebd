.. ==============================================================================
.. characterisation.rst   sg13_hv device tables and their cross-checks
.. ==============================================================================

Characterisation of the sg13_hv devices
=======================================

1 What is run
-------------

``arasize characterise`` runs batch ngspice on the kit's sg13_hv_nmos and
sg13_hv_pmos models. Its tables feed the closed-form sizing of
requirement 1 of the statement of work, as planned in the architecture's
section 3.1. Every run loads cornerMOShv and cornerCAP at one corner. Each run
gets the options of the limits file's [spice] section, its own folder under
``build/characterise/CORNER/`` with a copy of the kit's .spiceinit, and one
thread. The number of parallel runs is set by ``--workers`` and defaults to
the number of cores. A run that fails stops the whole characterisation, and
its folder is kept.

The table folders are the five corners of the limits file, each at its own
temperature, and the 85 °C leakage corners. ff_hot and sf_hot are at 85 °C
already. tt, ss_cold and fs_cold gain tt_85, ss_85 and fs_85, which keep
their process and cap corner at 85 °C. The 85 °C folders hold only the two
leakage tables.

The grid is set by the counts below.

====================  ====================================================
item                  grid
====================  ====================================================
width                 1 um, one finger
NMOS lengths          0.45, 0.7, 1, 2 and 4 um
PMOS lengths          0.4, 0.7, 1, 2 and 4 um
VGS                   0 to 3.3 V in 0.1 V steps, as a magnitude
VDS, body on source   0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3, 0.4, 1.0,
                      1.65 and 3.3 V
body at its rail      VDS 0.1 V; NMOS source at 0.6, 1.5 and 2.4 V over VSS
                      (vsb 0.6, 1.5, 2.4 V); PMOS source at 2.4, 1.5 and
                      0.6 V under a well at VDD (vsb 0.9, 1.8, 2.7 V)
length and width      3 nm either side of each length and of the 1 um
steps                 width, at every bias point
leakage levels        held node and VIN at 0.6, 1.0, 1.5, 2.0 and 2.4 V
junction steps        +1 um2 of area and +10 um of perimeter on one
                      terminal, over the kit's default for W = 1 um
cap_cmim              10 um and 20 um squares, AC at 1 MHz
====================  ====================================================

Each table folder holds the files below. Every file starts with a comment
line that names its generator and command, then lines with the corner, the
options and the units. The two leakage tables have one more line, which
names their model mode (section 2).

=================  ========================================================
file               contents
=================  ========================================================
nmos.csv           id_w, gm_id, gds_id, vth, cgg_w, cgd_w, dlnid_dl and
                   dlnid_dw over length, vsb, VDS and VGS
pmos.csv           the same for the PMOS, as magnitudes
leakage.csv        signed current into a held node of a 1 um switch, off
                   (drain on the node, source on VIN) and as an on dummy
                   (source and drain on the node), and the junction rows,
                   in the pre-layout mode (pre_layout=1)
leakage_post.csv   the same in the post-layout mode (pre_layout=0)
cap.csv            cap_cmim area and perimeter capacitance of the corner's
                   cap corner
=================  ========================================================

Some columns need a note:

- vth is the PSP model's own operating-point threshold.
- cgg_w is the whole gate capacitance: the model's intrinsic cgg, the
  source and drain overlaps (cgsol, cgdol) and the gate-bulk overlap
  (lp_cgbov). In the kit's PSP model cgsol and cgdol already hold the outer
  fringe (lp_cfr, lp_cfrd), so the fringe is not added again, and the
  gate-bulk overlap is a linear charge of lp_cgbov on the gate-bulk voltage.
  The tables before 2026-12-22 added the fringe a second time and left out
  the gate-bulk overlap. For the NMOS that put cgg_w 7.6 % high at L 0.45 um
  (1.613 against 1.499 fF/um at VGS 0.6 V, VDS 1.65 V) and 6 to 16 % low at
  L 4 um; at L 1 um the two errors nearly cancelled. Both terms are zero in
  the kit's hv PMOS card, so the PMOS rows did not move.
- cgd_w is the gate-drain capacitance: the model's intrinsic cgd and the
  drain overlap with its fringe (cgdol). The sizer takes it for the mirror's
  gate kick (sizing report) and, at VGS 0, for a switch's coupling to ST.
- dlnid_dl and dlnid_dw are d(ln ID)/dL and d(ln ID)/dW in 1/um at a fixed
  bias, central differences between two more instances of each run drawn
  3 nm shorter and longer, and 3 nm narrower and wider. The step is the
  per-instance sigma of the kit's mismatch section. The sizer divides them
  by gm/ID to get the follower's gate-source sensitivity to its drawn size
  (design review, S4).
- A positive leakage current raises the node, so a table value times the
  hold time over the capacitance is the droop with its sign.

The VDS points below 0.2 V are closely spaced because the follower's current
source works there. At ss_cold a 2.4 V sample leaves about 0.12 V across it,
and between the first grid points of 0.1 and 0.2 V the output current of the
bias mirror changes by 4 %, too much for linear interpolation to give the
2 % headroom condition of the sizing. The points 0.075, 0.125, 0.15 and 0.3 V
were added for this. The rows of the earlier grid did not change, apart from
a last digit in three subthreshold rows with the body at its rail.

arasize/tables.py reads the tables. It interpolates each numeric key in the
order given, with id_w in log, and it can invert a column along one axis,
for example the VGS of a given current density. A missing file or column, a
garbled or short line, a value outside the grid and a corner that the tables
do not hold are each an error. So is an empty field, except v_in in a
dummy or junction row of a leakage table, which the writer leaves empty
because a dummy's source is on the held node and a junction has no channel
(tests/cases/tables_blank holds the cases). A leakage table is read in one
model mode, ``mode="pre"`` or ``mode="post"``, and one whose mode line is
missing or names the other mode is an error that names the file.

2 Model modes and junctions
---------------------------

The kit's sg13_hv subcircuits take an instance parameter pre_layout, 1 by
default. Extracted netlists carry pre_layout=0, and in that mode the hv PMOS
model shortens its gate overlap so that the extracted overlap capacitance is
not counted twice. Its gate-induced drain leakage scales with the same
length, so the off write gate leaks far less in the post-layout mode,
although the silicon is the same (design review, S7). Every leakage run is
therefore made twice, once with pre_layout=1 and once with pre_layout=0
written on every instance, and each mode has its own file. The mode line
reads ``# model mode: pre-layout (pre_layout=1)`` or
``# model mode: post-layout (pre_layout=0)``.

The junction rows give the leakage into the held node of source and drain
area and perimeter beyond the kit's default, so that the sizer can add the
junctions that the layout draws on ST (design review, S3). Each run holds,
at each held level, three devices with source and drain on the node, the
gate off and the body at its rail (p+ in an n-well at VDD, n+ in the
substrate at 0 V). All three have their areas written out. The first has
the kit's default (as = ad = W x z1, ps = pd = 2 (W + z1), z1 = 0.34 um),
the second 1 um2 more source area and the third 10 um more source perimeter.
The areas must be written even for the first, because the kit's subcircuit
replaces all four by its formula whenever as is at or under 1e-50. The
differences are written as rows of mode junction_area (A/um2) and
junction_perimeter (A/um), with the channel's length in l_um and v_in left
empty. The table below gives them at 85 °C for the pre-layout mode; the
post-layout rows agree to the last written digit or one short of it.

=========  ===========  ==================  ==================  ==================  ==================
corner     held level   p+ area (fA/um2)    p+ edge (fA/um)     n+ area (fA/um2)    n+ edge (fA/um)
=========  ===========  ==================  ==================  ==================  ==================
ff_hot     0.6 V        +2.95               +8.33               -1.86               -0.66
ff_hot     2.4 V        +1.25               +3.55               -4.42               -4.09
ss_85      0.6 V        +2.91               +8.31               -1.78               -0.76
ss_85      2.4 V        +1.19               +3.34               -4.38               -6.54
=========  ===========  ==================  ==================  ==================  ==================

The p+ junction raises the node and the n+ junction lowers it. The write
gate's off current differs between the modes at every 85 °C corner, and the
dummies' currents and the NMOS rows do not. The table below gives the off
PMOS at L 0.4 um with a 0.6 V sample under VIN at 2.4 V.

=========  ======================  ======================
corner     pre-layout (pA/um)      post-layout (pA/um)
=========  ======================  ======================
ff_hot     +2.506                  +0.951
sf_hot     +0.941                  +0.462
tt_85      +0.444                  +0.303
fs_85      +0.264                  +0.242
ss_85      +0.230                  +0.227
=========  ======================  ======================

For the 0.6/0.4 um write gate at ff_hot that is 1.504 pA and 0.571 pA. The
figures come from ``make tables`` of 2026-12-23.

3 Run time
----------

The whole characterisation is 215 ngspice runs, which give 31 files,
30 345 lines and 2.44 MB. On 2026-12-23 ``taskset -c 2,3 make tables`` made
them in 31.3 s of wall time and 59 s of CPU time, with the workers at their
default of one for each of the machine's 8 cores, sharing the two. The MOS and
cap tables came out byte-identical to those before, and one dummy row of the
tt table moved in its sixth digit. The earlier runs are below.

On 2026-12-22, after the gate capacitance repair
that added the cgd_w column, the runs below were made on the development
machine (``nproc`` reports 8), with ``taskset -c 0,1`` to stand in for CI's
two cores. Both runs wrote tables byte-identical to the committed ones.

=========  ===========  =============
workers    wall time    CPU time
=========  ===========  =============
1          18.4 s       18.4 s
2          8.7 s        17.0 s
=========  ===========  =============

The length and width steps added four instances to every bias point of a
MOS run and took the time from 13.6 s to 20.7 s with one worker, in the
runs of the offset repair earlier the same day. The other
columns kept their values, apart from a last digit or two in 21 rows with
currents below 1 fA, where the larger circuit changes the solver's floor.

CI runs ``make characterise``, which writes build/tables. signoff's rebuilt
check then compares every committed table with the rebuilt one, byte for
byte.

4 Figures
---------

The table below gives the tt figures at 1 uA/um, read from the committed
tables of the run of 2026-12-22. The point is VDS 1.65 V with the body on
the source. The VGS for 1 uA/um is found by inverting id_w.

======  ========  ============  =======  ==========  ============  ============
device  L (um)    VGS (V)       vth (V)  gm/ID (/V)  cgg (fF/um)   cgd (fF/um)
======  ========  ============  =======  ==========  ============  ============
NMOS    0.45      0.640         0.607    18.4        1.61          0.345
NMOS    1         0.699         0.613    13.4        3.28          0.349
NMOS    4         0.885         0.574    6.3         13.06         0.358
PMOS    0.4       0.709         0.595    11.0        1.42          0.166
PMOS    0.7       0.816         0.652    8.7         2.42          0.171
PMOS    4         1.178         0.689    3.8         13.87         0.181
======  ========  ============  =======  ==========  ============  ============

The table below gives the follower's sensitivity to its drawn length at
tt, VDS 1.65 V and 0.2 uA/um, the current density of the read (8 uA in
about 40 um). Each is -dlnid_dl over gm/ID. A device with ID inversely
proportional to L would have d(ln ID)/dL = -1/L, and the rest is the
threshold's roll-off at short lengths.

=========  ========  ==============  ==========  ===============
L (um)     VGS (V)   dlnid_dl (/um)  gm/ID (/V)  dVGS/dL (mV/nm)
=========  ========  ==============  ==========  ===============
0.4        0.594     -8.90           17.7        0.503
0.7        0.678     -2.50           15.1        0.166
1          0.716     -1.45           13.6        0.107
2          0.790     -0.59           10.5        0.056
=========  ========  ==============  ==========  ===============

With the kit's 3 nm sigma, a PMOS at 0.4 um moves its gate-source voltage
by 1.5 mV per instance from its length alone, more than the 1.1 mV of the
threshold term of a 40/0.4 um device.

The worst leakage at 85 °C is that of the off PMOS at L 0.4 um with a
0.6 V sample under VIN at 2.4 V. The table below gives it for each process
corner, with the PMOS dummy's current at the same sample. Both currents
charge the node up.

=========  ====================  =======================
corner     off PMOS (pA/um)      PMOS dummy (pA/um)
=========  ====================  =======================
ff_hot     +2.506                +0.510
sf_hot     +0.941                +0.493
tt_85      +0.444                +0.476
fs_85      +0.264                +0.461
ss_85      +0.230                +0.448
=========  ====================  =======================

The off NMOS of L 0.45 um leaks 0.9 to 16 fA/um at 85 °C towards VSS over
the five corners and all held and VIN levels, about 0.9 fA/um with a 0.6 V
sample under VIN at 2.4 V, and the NMOS dummy 5.4 to 29 fA/um.
The start sizes have a 0.6 um PMOS write gate and a 0.3 um PMOS dummy. For
them the ff_hot tables give 0.6 x 2.506 + 0.3 x 0.510 = 1.66 pA per cell.
The plan's review quotes 1.67 pA from a simulation of the cell (design
review, R3), which was not rerun here. This estimate scales the 1 um figures
by width. The kit's junction perimeter has a part that does not scale with
width, so narrow devices leak somewhat more per um than the table gives.

At 27 °C and below, the off currents are a few fA/um or less, and they move
by 1 fA/um per volt of VIN. That slope equals the gmin of 1e-15 S that the
limits file sets. These tables therefore show the simulator's floor, not
the device's leakage, below 85 °C.

5 Cross-checks
--------------

tests/test_characterise.py compares one point of each kind of figure with a
second simulation, a second reading of the same sweep, or the model's
constants. The figures below come from its runs and probes of 2026-12-21,
and of 2026-12-22 for the length and width steps, against the committed
tables:

- gm/ID: against the slope of ln(ID) over VGS ± 0.1 V in the same sweep, at
  VGS 0.3 V and 1.0 V, L 1 um, tt, within 5 %. A probe at five points (0.3,
  0.5, 0.7, 1.0 and 2.0 V) for both devices found at most 6.4 %, for the
  NMOS at 0.7 V, where the curvature is greatest. That point is not in the
  test.
- Leakage: the ff_hot off PMOS at 0.6 V under 2.4 V, 2.506 pA, against a
  1 ms transient of a 1 pF node. The node rose by 2.465 mV after 10 us,
  which is 2.490 pA, 0.6 % apart and of the same sign. The bound is 20 %.
- cgg: a 10 mV gate step (tests/cases/gate_charge.sp) at VDS 1.65 V and tt,
  for the NMOS at L 0.45 and 4 um and the PMOS at L 0.4 and 4 um, each at
  VGS 0.6 and 1.0 V, within 2 %. On 2026-12-22 the eight points lay within
  0.01 % of the table, for example 1.4994 against 1.4995 fF at NMOS L 0.45 um,
  VGS 0.6 V, and 13.357 against 13.358 fF at L 4 um, VGS 1.0 V. A 1 MHz AC
  run of the gate gave the same values to four digits. The tables before the
  repair were 7.6 % high at the first of these points.
- cgd: a 10 mV drain step (tests/cases/drain_charge.sp) at tt, within 2 %,
  at two saturated points (VGS 0.6 V, VDS 1.65 V, NMOS L 0.45 um and PMOS
  L 4 um) and two off points with the body at its rail (VGS 0, VDS 0.1 V,
  NMOS L 0.45 um at vsb 0.6 V and PMOS L 0.4 um at vsb 0.9 V). On 2026-12-22
  it drew 0.3460, 0.1743, 0.3803 and 0.1700 fF from the gate, equal to the
  table to four digits. At the two off points half of cgg_w, which the
  sizer took for a write gate's coupling to ST before the repair, is 0.611
  and 0.421 fF.
- ID and gds/ID: op runs at VDS 1.64, 1.65 and 1.66 V, VGS 1 V, L 1 um and
  tt. They gave 10.305 uA and gds/ID = 0.05317 /V, both within 0.01 % of
  the table. The bounds are 1 % and 5 %.
- vth: against the linear extrapolation at the VGS of greatest gm, VDS
  0.05 V, L 1 um and tt, within 50 mV. The model gives 0.624 V (NMOS) and
  0.671 V (PMOS), against 0.631 V and 0.656 V extrapolated on the 0.1 V grid.
  At L 4 um the two methods were 0.1 V apart for the NMOS, and that length
  is not in the test.
- cap_cmim: area capacitance within 0.5 % and perimeter capacitance within
  5 % of the constants in the kit's model files, at tt, ss_cold and ff_hot,
  each looked up by the cap section that the limits file gives the corner
  (arasize/capacitor.py, check_table). Both lay within 0.03 %. The sizer
  makes the same check as it loads each corner. tt's cap.csv in place of
  ss_cold's (tests/cases/cap_tt_over_ss_cold.csv, 10 % low) fails it; the
  test before this check looked the constants up by the name written in the
  table and passed that file.
- dlnid_dl and dlnid_dw: an op run of four PMOS at L 0.39 and 0.41 um and
  W 0.99 and 1.01 um (tests/cases/length_step.sp, 10 nm steps against the
  tables' 3 nm), VGS 0.6 V, VDS 1.65 V and tt, within 5 %. On 2026-12-22 it
  gave -8.798 /um and 0.7726 /um, against -8.787 /um and 0.7726 /um in the
  table.

The same file checks the sense of the body-bias grid, with vth raised by
more than 0.1 V at the largest vsb. It also checks the sign of the leakage:
the off PMOS raises the node and the off NMOS pulls it down.

The model modes and junctions have their own checks, with the figures of
their runs of 2026-12-23:

- The write gate (PMOS 0.6/0.4 um, off, 0.6 V under 2.4 V, ff_hot) from the
  committed tables, scaled to 0.6 um: 1.504 pA in the pre-layout mode and
  0.571 pA in the post-layout mode, within 5 % of the 1.51 pA and 0.57 pA of
  the design review (S7).
- The same gate as one instance in each mode in an op run
  (tests/cases/leak_modes.sp): 1.5067 pA and 0.5736 pA, within 0.2 % and
  0.5 % of the scaled table. The bound is 3 %.
- The p-type dummy, 0.3 um at 0.6 V, gives 0.153 pA in both modes.
- An instance with the default areas written out leaks the same as one with
  none written, to six digits.
- The junction rows have their sign at every level of ff_hot, tt_85 and
  ss_cold in both modes, and they do not change with the channel's length.
