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
their process and cap corner at 85 °C. The 85 °C folders hold only
leakage.csv.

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
cap_cmim              10 um and 20 um squares, AC at 1 MHz
====================  ====================================================

Each table folder holds the files below. Every file starts with a comment
line that names its generator and command, then lines with the corner, the
options and the units.

==============  ===========================================================
file            contents
==============  ===========================================================
nmos.csv        id_w, gm_id, gds_id, vth, cgg_w, dlnid_dl and dlnid_dw
                over length, vsb, VDS and VGS
pmos.csv        the same for the PMOS, as magnitudes
leakage.csv     signed current into a held node of a 1 um switch, off (drain
                on the node, source on VIN) and as an on dummy (source and
                drain on the node)
cap.csv         cap_cmim area and perimeter capacitance of the corner's cap
                corner
==============  ===========================================================

Some columns need a note:

- vth is the PSP model's own operating-point threshold.
- cgg_w is the whole gate capacitance: the model's intrinsic cgg, both
  overlaps (cgsol, cgdol) and both outer fringes (lp_cfr, lp_cfrd). PSP's
  cgg alone was 27 % below the gate charge of a step.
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
do not hold are each an error.

2 Run time
----------

The whole characterisation is 135 ngspice runs, which give 23 files,
26 297 lines and 2.00 MB. On 2026-12-22 the runs below were made on the
development machine (``nproc`` reports 8), with ``taskset -c 0,1`` to
stand in for CI's two cores. Both runs wrote byte-identical tables, equal to
the committed ones.

=========  ===========  =============
workers    wall time    CPU time
=========  ===========  =============
1          20.7 s       20.7 s
2          10.3 s       20.0 s
=========  ===========  =============

The length and width steps added four instances to every bias point of a
MOS run and took the time from 13.6 s to 20.7 s with one worker. The other
columns kept their values, apart from a last digit or two in 21 rows with
currents below 1 fA, where the larger circuit changes the solver's floor.

CI runs ``make characterise``, which writes build/tables. signoff's rebuilt
check then compares every committed table with the rebuilt one, byte for
byte.

3 Figures
---------

The table below gives the tt figures at 1 uA/um, read from the committed
tables of the run of 2026-12-22. The point is VDS 1.65 V with the body on
the source. The VGS for 1 uA/um is found by inverting id_w.

======  ========  ============  =======  ==========  ============
device  L (um)    VGS (V)       vth (V)  gm/ID (/V)  cgg (fF/um)
======  ========  ============  =======  ==========  ============
NMOS    0.45      0.640         0.607    18.4        1.72
NMOS    1         0.699         0.613    13.4        3.25
NMOS    4         0.885         0.574    6.3         12.27
PMOS    0.4       0.709         0.595    11.0        1.42
PMOS    0.7       0.816         0.652    8.7         2.42
PMOS    4         1.178         0.689    3.8         13.87
======  ========  ============  =======  ==========  ============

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

The NMOS of the same lengths leaks 10 to 30 fA/um at 85 °C, towards VSS.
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

4 Cross-checks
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
- cgg: a 10 mV gate step at VGS 1 V, VDS 1.65 V, L 1 um and tt drew
  3.797 fF of charge per volt, against 3.771 fF in the table, within 5 %.
  PSP's intrinsic cgg alone is 2.750 fF.
- ID and gds/ID: op runs at VDS 1.64, 1.65 and 1.66 V, VGS 1 V, L 1 um and
  tt. They gave 10.305 uA and gds/ID = 0.05317 /V, both within 0.01 % of
  the table. The bounds are 1 % and 5 %.
- vth: against the linear extrapolation at the VGS of greatest gm, VDS
  0.05 V, L 1 um and tt, within 50 mV. The model gives 0.624 V (NMOS) and
  0.671 V (PMOS), against 0.631 V and 0.656 V extrapolated on the 0.1 V grid.
  At L 4 um the two methods were 0.1 V apart for the NMOS, and that length
  is not in the test.
- cap_cmim: area capacitance within 0.5 % and perimeter capacitance within
  5 % of the constants in the kit's model files, at tt, ss_cold and ff_hot.
  Both lay within 0.03 %.
- dlnid_dl and dlnid_dw: an op run of four PMOS at L 0.39 and 0.41 um and
  W 0.99 and 1.01 um (tests/cases/length_step.sp, 10 nm steps against the
  tables' 3 nm), VGS 0.6 V, VDS 1.65 V and tt, within 5 %. On 2026-12-22 it
  gave -8.798 /um and 0.7726 /um, against -8.787 /um and 0.7726 /um in the
  table.

The same file checks the sense of the body-bias grid, with vth raised by
more than 0.1 V at the largest vsb. It also checks the sign of the leakage:
the off PMOS raises the node and the off NMOS pulls it down.
