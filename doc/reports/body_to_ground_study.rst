.. ==============================================================================
.. body_to_ground_study.rst   one-cell readback with the follower well on VSS
.. ==============================================================================

Follower well on VSS, one-cell study
====================================

1 Set-up
--------

The study checks case S1 of the design review on the smallest circuit that
shows it. One aram_cell from ``build/netlist/aram_cell.spice`` holds two
0.25 pF cap_cmim units on ST, an ideal 8 uA source feeds OUT from VDD, and OUT
carries 2 pF. The cell stays selected, and WR is pulsed for 1 us in each
2.5 us slot while VIN steps through nine levels from 0.6 V to 2.4 V. OUT is read
at the end of each slot. The deck is ``benches/studies/cell_readback.sp`` and
the run is ``make study-body`` (ngspice 45, one thread for each run, the
solver tolerances of the sign-off configuration). The second netlist moves the
bulk of MF from OUT to VSS, which is the body_to_ground fault.

2 Results
---------

The table below gives the endpoint-fit INL and the span between the 0.6 V and
2.4 V reads from the run of 2026-12-21 on this machine.

=======  ============  ============  ============  ============
corner   INL, well     span, well    INL, well     span, well
         on OUT (mV)   on OUT (mV)   on VSS (mV)   on VSS (mV)
=======  ============  ============  ============  ============
tt       0.02          1796.9        23.6          29.4
ss_cold  0.02          1797.0        20.6          24.7
ff_hot   0.05          1796.8        17.2          21.9
fs_cold  0.01          1797.0        26.5          32.1
sf_hot   0.04          1796.8        13.6          17.2
=======  ============  ============  ============  ============

With the well on VSS the source junction of MF clamps OUT at 0.77 V at tt.
The 0.6 V read lies just below the clamp (0.745 V) and every later read sits
on it, so the endpoint line runs under the flat reads and the INL is large.
The INL of tt with the well on VSS was recomputed from the nine printed reads
(0.7450, 0.7723 and seven reads of 0.7744 V), which gives 23.6 mV at the
second level, the same as the deck.

3 Conclusion
------------

On one cell, body_to_ground fails the INL row by a wide margin at all five
corners, so the claim that its INL reads about 0 mV does not hold here. The
weakness behind the case does hold: a read path whose output stays flat at
every level passes INL, pedestal, droop and settling, which are all
differences at OUT. The readback and writeread benches must therefore also
check the span, which is 1797 mV on the healthy cell and 17 to 32 mV with the
well on VSS. The ideal current source of the study is not part of any
signed-off block.
