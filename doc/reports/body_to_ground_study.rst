.. ==============================================================================
.. body_to_ground_study.rst   one-cell readback with the follower well on VSS
.. ==============================================================================

Follower well on VSS, one-cell study
====================================

1 Set-up
--------

The study checks case S1 of the design review on the smallest circuit that
shows it. One aram_cell from ``build/netlist/aram_cell.spice`` holds two
aram_capunit cells of 0.25 pF on ST, an ideal 8 uA source feeds OUT from VDD, and OUT
carries 2 pF. The cell stays selected, and WR is pulsed for 1 us in each
2.5 us slot while VIN steps through nine levels from 0.6 V to 2.4 V. OUT is read
at the end of each slot. The deck is ``benches/studies/cell_readback.sp`` and
the run is ``make study-body`` (ngspice 45 through ``arasize sim``, one
thread for each run, with the [spice] options of the limits file, gmin=1e-15
among them). The second netlist moves the
bulk of MF from OUT to VSS, which is the body_to_ground fault.

2 Results
---------

The table below gives the endpoint-fit INL, the span between the 0.6 V and
2.4 V reads and the gain (span over 1.8 V) from the run of 2026-12-21 on
this machine. The first run of the study, at ngspice's default gmin, gave
INL and span figures within 0.1 mV of these.

=======  =========  =========  =========  =========  =========  =========
corner   INL, well  span,      gain,      INL, well  span,      gain,
         on OUT     well on    well on    on VSS     well on    well on
         (mV)       OUT (mV)   OUT        (mV)       VSS (mV)   VSS
=======  =========  =========  =========  =========  =========  =========
tt       0.02       1796.95    0.998      23.56      29.43      0.016
ss_cold  0.02       1797.01    0.998      20.59      24.71      0.014
ff_hot   0.05       1796.84    0.998      17.17      21.86      0.012
fs_cold  0.01       1797.01    0.998      26.47      32.05      0.018
sf_hot   0.04       1796.85    0.998      13.58      17.17      0.010
=======  =========  =========  =========  =========  =========  =========

With the well on VSS the source junction of MF clamps OUT at 0.77 V at tt.
The 0.6 V read lies just below the clamp (0.745 V) and every later read sits
on it, so the endpoint line runs under the flat reads and the INL is large.
The INL of tt with the well on VSS was recomputed from the nine reads that
the deck prints (0.74505, 0.77228, 0.77444 and six reads of 0.77448 V). The
endpoint line passes 0.74873 V at the second level, 23.56 mV under its read,
and the gain is 29.43 mV over 1.8 V, or 0.016, both as the deck prints them.

3 Conclusion
------------

On one cell, body_to_ground fails the INL row by a wide margin at all five
corners, so the claim that its INL reads about 0 mV does not hold here. The
weakness behind the case does hold: a read path whose output stays flat at
every level passes INL, pedestal, droop and settling, which are all
differences at OUT. The binding row gain covers it: the healthy cell reads
0.998 and the cell with its well on VSS 0.010 to 0.018, against a lower limit
of 0.95. The ideal current source of the study is not part of any
signed-off block.
