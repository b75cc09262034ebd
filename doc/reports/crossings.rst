.. ==============================================================================
.. crossings.rst   settle bench at the crossings of the corners
.. ==============================================================================

ARAM8 settling at the corner crossings
======================================

1 Design
--------

ARAM8 reads each stored sample through its own PMOS follower input onto the
shared output OUT, which carries 2 pF outside the block and the follower
n-well (CWELL, 113.7 fF in the bench). A read is valid 1 us after the select.
The settle bench (benches/settle.sp, 11.6 us of transient) writes 0.6 V into
cell 0 and 2.4 V into cell 7, then reads cell 0, cell 7 and cell 0 again for
3 us each. The table below gives the two rows it judges, each against 1 mV.

===========  =======  ==================================================
row          figure   meaning
===========  =======  ==================================================
settle_rise  rise_mv  error 1 us after the select from 0.6 V to 2.4 V
settle_fall  fall_mv  error 1 us after the select from 2.4 V to 0.6 V
===========  =======  ==================================================

The bench also prints the time to 1 mV of each edge (rise_us, fall_us),
taken against OUT 2.95 us after the select. No other row is judged by this
bench. The crossings below do not cover inl, gain, pedestal, droop, offset,
current, writeread or the stretch rows, which are judged at the five named
corners of signoff/aram8.limits.toml only.

2 Crossings
-----------

The limits file names five corners, each a MOS corner paired with one cap
corner at one temperature. The crossings run every MOS corner with its own
cap corner at both ends of the temperature range (-20 C and 85 C), and ss
and ff against the opposite cap corner at the same two temperatures. This
gives 14 runs. The specification gives no supply range, so every run is at
3.3 V. Four of the runs repeat a named corner (ss wcs -20 C is ss_cold,
ff bcs 85 C is ff_hot, fs wcs -20 C is fs_cold and sf bcs 85 C is sf_hot).

``arasize sim`` takes the corner tt from the limits file and replaces its
MOS corner, cap corner and temperature with ``--process``, ``--cap`` and
``--temp``. Every run includes build/netlist/aram8.spice, the schematic
netlist that xschem writes, and not the extracted netlist that signoff
judges. The solver options are those of the limits file.

3 Run
-----

The figures are from ``taskset -c 4,5 make crossings`` on 2026-12-22, at
commit ddd3d96 with the work tree's changes (the ``--process`` and ``--cap``
options of ``arasize sim`` and the ``crossings`` target). The target ran the
14 runs one after another, one ngspice thread each, in 241 s of wall time
including ``make netlist``. Every run finished without an ngspice error, and
``python3 -m arasize.measure settle`` gave all four figures for each. The run
folders and build/studies/crossings/summary.txt hold the logs and figures.

4 Results
---------

The table below gives the four figures of every run and whether both rows
hold against 1 mV.

=======  =====  ======  =========  =========  =========  =========  ====
process  cap    temp    rise_mv    fall_mv    rise_us    fall_us    held
=======  =====  ======  =========  =========  =========  =========  ====
tt       typ    -20 C   0.00310    0.00090    0.797      0.191      yes
tt       typ    85 C    0.02541    0.00009    0.836      0.244      yes
ss       wcs    -20 C   0.00315    0.00064    0.794      0.191      yes
ss       wcs    85 C    0.02353    0.00075    0.834      0.244      yes
ff       bcs    -20 C   0.00347    0.00010    0.799      0.191      yes
ff       bcs    85 C    0.02792    0.00544    0.839      0.245      yes
fs       wcs    -20 C   0.00306    0.00091    0.796      0.189      yes
fs       wcs    85 C    0.02453    0.00068    0.836      0.243      yes
sf       bcs    -20 C   0.00322    0.00060    0.797      0.192      yes
sf       bcs    85 C    0.02649    0.00258    0.837      0.246      yes
ss       bcs    -20 C   0.00297    0.00077    0.791      0.193      yes
ss       bcs    85 C    0.02315    0.00083    0.832      0.247      yes
ff       wcs    -20 C   0.00368    0.00018    0.803      0.189      yes
ff       wcs    85 C    0.02881    0.00426    0.842      0.242      yes
=======  =====  ======  =========  =========  =========  =========  ====

Every crossing holds settle_rise and settle_fall. The worst error is
0.0288 mV on the rise at ff, wcs and 85 C, where the rise reaches 1 mV
after 0.842 us, a margin of 1.19 on the 1 us read. The settling time
follows the temperature far more than the process or cap corner. The rise
takes 0.791 to 0.803 us at -20 C and 0.832 to 0.842 us at 85 C, and the fall
0.189 to 0.193 us and 0.242 to 0.247 us. Swapping the cap corner moves the
rise by at most 0.004 us. The ff, bcs, 85 C run repeats the ff_hot figures
of the schematic sign-off in *ARAM8 benches on the schematic* (0.028 mV and
0.839 us).
