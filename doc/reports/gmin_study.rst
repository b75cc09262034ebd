.. ==============================================================================
.. gmin_study.rst   held 2.4 V sample at three values of gmin
.. ==============================================================================

Hold droop against gmin, one-cell study
=======================================

1 Set-up
--------

The study checks case S2 of the design review on one sample cell. One
aram_cell from ``build/netlist/aram_cell.spice`` holds two aram_capunit
cells on ST, an ideal 8 uA source feeds OUT from VDD, and OUT carries 2 pF.
The cell stays selected. WR is high for 1 us with VIN at 2.4 V, VIN then
steps to 0.6 V, and the sample is held for 1 ms. The droop is the read at OUT
0.4 us after WR falls minus the read 1 ms later, so a loss is positive. The
deck is ``benches/studies/cell_hold.sp``, run at the tt models and cap_typ
with a maximum time step of 100 ns.

Every run goes through ``arasize sim``, which takes the options of the
[spice] section of the limits file and replaces gmin alone. The run is
``make study-gmin`` of 2026-12-21 on the development machine (ngspice 45, one
thread for each run, about 1.5 s for each 1 ms run).

For the hand calculation, ``benches/studies/cell_hold_op.sp`` forces ST to
2.4 V with the write gate off and VIN at 0.6 V. Its operating point gives the
current drawn from ST, and a 1 kHz AC run gives the capacitance that ST sees
with OUT following it.

2 Results
---------

The table below gives the droop at OUT for each gmin at 85 C, where the
droop row is judged.

=========  ==========  ==========  =================
gmin (S)   droop at    droop at    held ST (V)
           OUT (mV)    ST (mV)
=========  ==========  ==========  =================
1e-12      18.545      18.578      2.39983
1e-15      -0.197      -0.197      2.39984
1e-16      -0.201      -0.202      2.39984
=========  ==========  ==========  =================

At the default gmin of 1e-12 S the held sample loses 18.5 mV in 1 ms, nearly
four times the droop limit of 5 mV. At 1e-15 S and 1e-16 S the sample rises
by 0.20 mV instead, and the two figures agree within 0.004 mV.

The loss at 1e-12 S does not follow the junction leakage. The same runs at
27 C and -20 C, listed below, lose 18.75 mV at 1e-12 S, while the leakage at
those temperatures is under 0.01 pA.

=========  ================  ================  ================
temp (C)   droop at 1e-12    droop at 1e-15    droop at 1e-16
           (mV)              (mV)              (mV)
=========  ================  ================  ================
85         18.545            -0.197            -0.201
27         18.751            -0.002            -0.002
-20        18.754            0.000             0.000
=========  ================  ================  ================

3 Hand calculation
------------------

The operating point at 85 C draws -0.0918 pA from ST, so 0.0918 pA flows into
the node. The p+ junctions of MWP and MDP, in the n-well at VDD and
reverse-biased by 0.9 V, outweigh the n-type devices that pull ST down. A
single probe run at the same point with MWP and MDP taken out of the netlist
reversed the current. The AC run gives 0.509 pF on ST, the
0.5 pF of the two units plus the parts of MF's gate and the switch junctions
that OUT does not bootstrap. Over 1 ms the node therefore rises by

    0.0918 pA x 1 ms / 0.509 pF = 0.180 mV,

which is a droop of -0.180 mV against -0.197 mV from the transient at
1e-15 S, 9 % apart and of the same sign. The operating-point current is the
same to six digits at all three values of gmin, so the 18.5 mV loss at
1e-12 S is an artefact of the transient solution at that gmin and not a
current that the devices draw. Its mechanism was not traced further.

4 Conclusion
------------

The sign-off options and arasize's runner use gmin=1e-15, which the limits
file now sets. A tenfold lower gmin moves the held sample by 0.004 mV, so the
droop figures at 1e-15 S are settled. The ideal current source of the study
is not part of any signed-off block.
