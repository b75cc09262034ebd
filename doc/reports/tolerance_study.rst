.. ==============================================================================
.. tolerance_study.rst   held storage nodes at three solver tolerance sets
.. ==============================================================================

Held storage nodes against solver tolerances, ARAM8 study
=========================================================

1 Set-up
--------

The study checks case R6 of the design review on the full block. One aram8
from the schematic netlist ``build/netlist/aram8.spice`` is written once with
the alternating pattern, cells 0, 2, 4 and 6 at 0.6 V and cells 1, 3, 5 and 7
at 2.4 V, in 1.25 us write slots with WR high for 1 us and SEL for 1.1 us.
Sixteen read cycles of 10 us follow, in which every cell is selected in turn
for 1.25 us while VIN is parked at 1.5 V. Nothing is written after the first
eight slots. OUT carries 2 pF and the 113.7 fF well capacitance that the
top-level benches held at the time of the run, and IBIAS is 2 uA. The deck is
``benches/studies/hold_tolerance.sp``, with a 5 ns print step and no maximum
time step.

Each cell's storage node is sampled 1 us after its select in the first and in
the sixteenth read cycle, 150 us apart. The drift is the second value minus
the first, so a gain is positive. The read at OUT is sampled at the same
instants. From the top deck the storage nodes are probed as
``v("xdut.st[0]")`` to ``v("xdut.st[7]")``. A ``meas`` statement also accepts
the name unquoted, but a ``let`` expression reads the bracket as an index and
fails. The measured values carry seven significant digits, so a 2.4 V node is
resolved to 0.001 mV.

Every run goes through ``arasize sim``, which takes the options of the [spice]
section of the limits file and replaces only the options named with
``--option``. The three option sets are listed below. gmin is 1e-15 S in every
set.

=========  ========  ========  ========
set        reltol    abstol    chgtol
=========  ========  ========  ========
limits     1e-4      1e-14     1e-17
tight      1e-5      1e-14     1e-18
default    1e-3      1e-12     1e-14
=========  ========  ========  ========

The three sets were run at tt (27 C) by ``make study-tolerance`` on
2026-12-22, from commit ddd3d96 with the deck and the target in the work tree,
not yet committed. The limits set was also run once at ff_hot (85 C), where
the leakage is largest, with::

    arasize sim benches/studies/hold_tolerance.sp --corner ff_hot \
        --include build/netlist/aram8.spice --folder build/studies/tolerance/limits-ff_hot

Every run used ngspice 45 with one thread, on two cores of the development
machine. The ff_hot run shared those two cores with the make target's limits
run. The wall times are given below.

=========  ========  ===============
set        corner    wall time (s)
=========  ========  ===============
limits     tt        146
tight      tt        215
default    tt        76
limits     ff_hot    151
=========  ========  ===============

2 Results
---------

The table below gives the drift of each storage node between the first and
the sixteenth read cycle. The column limits minus tight is the share of the
solver at the limits file's tolerances, taken against the tight set.

======  ==========  ==========  ==========  ==========  ============  ============
cell    written     limits, tt  tight, tt   default,    limits minus  limits,
        (V)         (mV)        (mV)        tt (mV)     tight (mV)    ff_hot (mV)
======  ==========  ==========  ==========  ==========  ============  ============
0       0.6         -0.021      0.003       -24.322     -0.024        0.395
1       2.4         -0.025      -0.005      44.424      -0.020        0.016
2       0.6         -0.017      0.003       -24.409     -0.020        0.398
3       2.4         -0.025      -0.005      44.469      -0.020        0.015
4       0.6         -0.016      0.003       -24.424     -0.019        0.395
5       2.4         -0.024      -0.005      44.503      -0.019        0.014
6       0.6         -0.016      0.003       -24.466     -0.018        0.398
7       2.4         -0.024      -0.005      44.554      -0.019        0.014
======  ==========  ==========  ==========  ==========  ============  ============

At the limits file's tolerances every node moves by 0.016 to 0.025 mV over
the sixteen cycles, and the tight set moves them by 0.005 mV or less. The
solver's share at the limits tolerances is therefore about 0.02 mV for every
cell, with the same sign at both levels.

At ngspice's default tolerances the 2.4 V nodes gain 44.4 to 44.6 mV, about
3.0 mV a cycle, and the 0.6 V nodes lose 24.3 to 24.5 mV. The first cycle is
already 1.2 to 1.5 mV low at 0.6 V and 2.0 to 2.9 mV high at 2.4 V against
the limits run. R6 gives 1.3 mV a cycle for a held 2.4 V node. The review does not
state the conditions of that figure, so the two were not reconciled.

The reads at OUT follow the storage nodes. Their drift agrees with the drift
of ST within 0.001 mV in the limits and tight runs, and is 0.995 to 0.998 of
it in the default run.

At ff_hot the 0.6 V nodes rise by about 0.40 mV and the 2.4 V nodes by about
0.015 mV. Against the limits run at tt this is about 0.41 mV and 0.04 mV more,
which is the leakage at 85 C less the leakage at 27 C, plus any change of the
solver's share between the corners. That change was not measured, because the
tight set was not run at ff_hot. The rise of the 0.6 V nodes has the
direction of leakage towards VIN at 1.5 V and of the p+ junctions found in the
gmin study, but the currents on ST were not measured in this run.

3 Conclusion
------------

At the limits file's tolerances the solver moves a held node by about
0.02 mV over sixteen read cycles, 0.6 % of the 4 mV write-and-read row. At
ngspice's default tolerances the same run moves it by 44 mV, 11 times the row.
The limits file's tolerances are therefore needed for that row, and at them
the solver's error is small against it.

The droop row (5 mV over 1 ms at 85 C) is judged on the droop bench, which
keeps one cell selected and has no select edges, so this run gives no direct
solver figure for it. Scaled with time, the largest share of 0.024 mV in
150 us would be about 0.16 mV in 1 ms, about 3 % of the row. This is an
estimate and was not run. At ff_hot the drift of the 0.6 V nodes in this run
is about 20 times the solver's share at tt.

The following were not run:

- the tight set and the default set at ff_hot, so the solver's share at 85 C
  is not known
- any set tighter than the tight set, so its own residual of 0.003 to
  0.005 mV is not split between solver and leakage
- the corners ss_cold, fs_cold and sf_hot
- the extracted netlist (every run used the schematic netlist)
- the write-and-read bench and the droop bench at these option sets
