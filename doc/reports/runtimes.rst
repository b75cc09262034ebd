.. ==============================================================================
.. runtimes.rst   measured run times of the build and sign-off
.. ==============================================================================

Run times
=========

1 Machine
---------

All times below were measured on 2026-12-21 on the development machine, an
AMD EPYC host on which ``nproc`` reports 8 cores. CI runs on a 2-core machine
of the same kind, where no time has been measured yet. The design at the time
was aram_cell and aram_capunit only, at the plan's start sizes.

2 Sign-off
----------

The table below gives the time of each check of ``signoff run
signoff/aram8.toml`` (signoff 1.6c), read from the ``seconds`` entries of its
``report.json``. The run in the work tree took 6.8 s of wall time and ended
SIGNOFF OPEN.

========  ==========  ================================================
check     time (s)    note
========  ==========  ================================================
lock      0.1         compared with the locked limits and pending list
drc       6.0         aram_cell and aram_capunit, kit's KLayout deck
lvs       0.5         Magic and netgen, both cells
pex       0.5         both cells, capacitance only
spec      0.0         no bench exists yet
faults    0.0         no fault is planted yet
========  ==========  ================================================

3 Whole CI run
--------------

``.ci/run`` on a fresh clone of main with an empty HOME took 16.7 s of wall
time, including the apt and pip installs of packages that were already
present, 38 pytest tests (0.6 s), the netlist and layout stages and the whole
``signoff run`` (drc 5.1 s, lvs 0.5 s, pex 0.5 s).

After the ngspice runner landed, the same run took 16.6 s, with 63 pytest
tests (1.0 s, four of them short ngspice runs) and the checks of ``signoff
run`` within 1 s of the times above.

After ``arasize characterise`` landed, the same run took 17.6 s. It ran
109 pytest tests (2.2 s), rebuilt the 23 tables with 8 workers and compared
them in signoff's rebuilt check. doc/reports/characterisation.rst gives the
characterisation's own times on two cores: 6.6 s with 2 workers and 14.5 s
with 1.

After ``arasize size`` landed, the same run took 47.1 s. It ran 187 pytest
tests (15.0 s, of which about 11 s is the sizing of an infeasible
specification), rebuilt the 23 tables on the finer VDS grid, and ran
``make size``, which takes about 17 s alone. signoff's rebuilt check
compared the tables and the sizes file, and its faults check planted
worst_is_min in 1 s.

After the offset repair, the same run took 68.8 s on 2026-12-22, this time
under ``taskset -c 0,1`` to stand in for CI's two cores. It ran 239 pytest
tests (22.6 s), of which tests/test_offset.py makes eight short ngspice runs
of up to 80 followers each. The characterisation, now with the length and
width steps, rebuilt the 23 tables with 2 workers, and ``signoff run`` took
drc 9.2 s, lvs 0.9 s, pex 0.9 s and faults 1.7 s. An earlier run of the
same change with one test fewer took 56.6 s, so the machine's load moves
these times by about 20 %. The lock check had nothing to judge in the
clone, which has no shared folder beside it.

After the gate capacitance and settling repair, the same run under
``taskset -c 0,1`` took 66.1 s on 2026-12-22. It ran 282 pytest tests
(24.9 s), of which tests/test_settle.py makes two transients of the whole
sized block of about 3 s each and tests/test_size.py one of a held cell's
node over 1 ms. ``make size`` now searches the mirror's length as well and
takes about 16 s on two cores.

After the block schematic and its benches landed, the same run under
``taskset -c 0,1`` took 7 min 29 s on 2026-12-22. It ran 343 pytest tests
(38.5 s). ``signoff run`` now simulates the six benches on the aram8
schematic at the five corners and the mismatch bench over 40 samples, which
took 169 s in its spec check, and plants six faults, which took 199 s, most
of it the three readback faults at five corners each. Its DRC check took
32 s against 9 s before, because the checks now share the two cores with
the bench runs. One run of each bench takes 2.9 to 19.8 s on one core, as
*ARAM8 benches on the schematic*, section 2, gives.

After the kit's KLayout LVS step and the cell's ST rework, the same run
under ``taskset -c 0,1`` took 12 min 39 s on 2026-12-22. It ran 404 pytest
tests (103 s), of which the stacked-cell DRC test runs the kit's DRC deck on
six cells for about 25 s and tests/test_lvs.py the kit's LVS deck twice on
aram_capunit. ``signoff run`` took drc 46 s, spec 276 s and faults 314 s,
the last with the new width_drawn fault, which netlists, draws and runs the
KLayout LVS step twice. ``make lvs-klayout`` then took 6.0 s on aram_cell
and 6.2 s on aram_capunit, run side by side, and ``make check-coupling``
about 2 s.

After the write-and-read, crosstalk and noise benches landed, ``.ci/run`` of
commit af19cd4 on a fresh clone under ``taskset -c 0,1`` took 25 min 51 s on
2026-12-22. It ran 448 pytest tests (131 s). ``signoff run`` took drc 58 s,
spec 697 s and faults 423 s, and ended SIGNOFF OPEN. Of the spec check's
runs, the three writeread runs took 142 to 163 s each, the crosstalk runs 14
to 20 s and the noise runs up to 2 s, two at a time. ``make lvs-klayout``
then took 5.7 s and 5.3 s, and ``make writeread-schematic`` ran its three
corners side by side on the two cores in 140 to 220 s each.

After ``arasize refine`` landed, ``.ci/run`` of commit 479d09e on a fresh
clone under ``taskset -c 0,1`` took 15 min 13 s on 2026-12-22, while another
clone ran on two other cores of the same machine. It ran 550 pytest tests
(79 s). ``make refine`` made its 20 ngspice runs in 123 s with two workers,
and signoff's rebuilt check found the refined sizes and the agreement table
equal to the committed ones. ``signoff run`` took drc 29 s, spec 344 s and
faults 222 s, and ended SIGNOFF OPEN. ``make writeread-schematic`` took 68
to 109 s a corner.

After the capacitor array landed, ``.ci/run`` of commit d8f07c1 on a fresh
clone under ``taskset -c 0,1`` took 25 min 44 s on 2026-12-22, while a
``signoff run --only faults`` ran on four other cores of the same machine.
It ran 596 pytest tests (133 s), of which the halved array's DRC on the
kit's deck takes about 20 s. ``signoff run`` took drc 49 s, lvs 40 s, pex
40 s, spec 551 s and faults 346 s, and ended SIGNOFF OPEN. ``make
lvs-klayout`` then took 7.4 s on aram_array. That commit did not yet run
klayout-pex in CI; ``make check-coupling-kpex`` alone takes 17 s on two
cores, and the environment it installs 20 s.

After the block layout landed, ``.ci/run`` of commit 8593f46 on a fresh
clone under ``taskset -c 0,1`` took 44 min 0 s on 2026-12-23. It ran 653 pytest tests (147 s). ``signoff run`` took
drc 17 s, lvs 6 s, pex 6 s, spec 957 s and faults 842 s, and ended SIGNOFF
OPEN. Every row now runs on signoff's extraction of aram8, whose runs take
about twice as long as the schematic's, because Magic writes every finger
as a device of its own (56 follower fingers and 18 mirror fingers against 8
and 6 devices in the schematic). One readback run at tt took 92 s on one
core against 47 s for the schematic, and ngspice's own count put 88 s of
its 108 s in loading the device models, against 46 of 54 s, with the same
number of time points. The faults check reruns the readback bench at five
corners for each of the four body-fault entries. ``make lvs-klayout`` then
took 7.3 to 10.0 s a cell, aram8 included, and ``make writeread-schematic``
166 to 277 s a corner.

After the channel's VSS line and the ST-to-WR check, ``.ci/run`` of commit
6dd67a1 on a fresh clone under ``taskset -c 0,1`` took 32 min 49 s on
2026-12-23, with only short layout and pytest runs on other cores. It ran 661 pytest tests
(149 s), and ``signoff run`` took drc 62 s, spec 755 s and faults 594 s.
Against the run of 8593f46 the spec and faults checks took a fifth and
a third less time, and the cause was not isolated. During that first run
other jobs of the same change (two kit DRC runs, one klayout-pex run and a
pytest run) used other cores of the machine for a few minutes.

After the droop check in both model modes landed, ``.ci/run`` of commit
504f147 on a fresh clone under ``taskset -c 0,1`` took 39 min 29 s on
2026-12-23. It ran 749 pytest tests (174 s), the characterisation into
build/tables made 215 ngspice runs in 25 s, ``make refine`` its 20 runs in
234 s, and ``signoff run`` took drc 68 s, spec 845 s and faults 732 s, the
last with the new fault cap_halved_physical, which runs ``make check-droop``
on a clean copy and on the patched one. ``make check-droop`` adds ten
1 ms droop runs on the extracted block, two at a time. During the run
short pytest runs of tests/test_droop.py used other cores of the machine.

4 Other runs
------------

``make writeread-schematic`` on three free cores took 150 s on 2026-12-22, and
one writeread run at tt takes 143 s on one core. ``make crossings``, fourteen
settle runs one after another, took 241 s. ``make study-tolerance`` took
7 min 18 s, its runs 146 s (limits file's tolerances), 215 s (reltol 1e-5,
chgtol 1e-18) and 76 s (ngspice's defaults).

``arasize refine`` from the closed-form sizes took 120 s of wall time with
two workers on two cores (``taskset -c 6,7``) on 2026-12-22. It made 20
ngspice runs in two rounds, ten a round, of which each round's benches took 43
to 47 s. Its nine COBYQA runs a round took 534 and 724 evaluations of the
closed forms in all, about 0.04 s each. ``make refined`` with two workers on
four free cores took 110 s.

``make study-pedestal``, four runs of the split pedestal deck, took 40 s on
three cores on 2026-12-22.

``make study-edges``, ten runs of the pedestal bench, took 95 s on one
core pair on 2026-12-22.

``make study-offset``, sixteen runs of ``arasize offset`` with 40 or 400
follower pairs, took 68 s on 2026-12-22.

Each 1 ms hold run of ``make study-gmin`` took about 1.5 s, and the whole
target, nine hold runs and nine operating-point runs, took 23 s on
2026-12-21.

The kit's DRC deck run directly, with its extra rules and without density
(``run_drc.py --no_density --mp=2``), took 52.2 s on aram_cell and found no
violation. It is not part of CI.
