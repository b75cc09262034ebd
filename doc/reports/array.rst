.. ==============================================================================
.. array.rst   capacitor array aram_array and its couplings
.. ==============================================================================

ARAM8 capacitor array
=====================

1 Design
--------

aram_array holds the sixteen storage units of the eight cells, two a cell, in
a 4 x 4 array. ``arasize layout`` draws it with klayout.db from the refined
sizes file, so the unit side follows ``storage.unit_pf`` and every size below
moves with it. The two units of a cell sit point-symmetric about the centre
of the array, as the table below gives by row, top row first.

=====  ===  ===  ===  ===
row    c0   c1   c2   c3
=====  ===  ===  ===  ===
0      0    1    2    3
1      4    5    6    7
2      7    6    5    4
3      3    2    1    0
=====  ===  ===  ===  ===

Any unit count other than two a cell is refused with an error, because the
pattern has no place for it. Every unit is the same aram_capunit cell. The
bottom plates on Metal5 are merged into one VSS plane over the whole array.
The table below gives the geometry at the refined sizes (unit 0.227 pF).

=============================================  ==========  ==========================================
item                                           value       set by
=============================================  ==========  ==========================================
unit MIM side                                  12.25 um    kit's cap_cmim model at 0.227 pF
unit top plate inset from its MIM edge         0.455 um    Vmim array, MIM.d and TV1.d
gap across a vertical shield, MIM to MIM       4.01 um     TM1.b, TM1.a, TM1.b between top plates
gap across a drop and a shield, MIM to MIM     6.335 um    MIM.c, Mn.e, the Metal5 island, TV1.d,
                                                           then TM1.b, TM1.a, TM1.b
unit pitch, across and up                      16.26 um,   side plus gap
                                               18.585 um
dummy ring strip width                         3.43 um     two Vmim columns at the units' inset
dummy strip under each shield                  2.0 um      one Vmim column, MIM.b to the units
ST lane and track pitch on Metal4              1.9 um      Mn.f beside lines, 0.3 um round landings
array width and height                         77.11 um,
                                               88.735 um
array area                                     6842 um2
=============================================  ==========  ==========================================

Every gap between two units holds a VSS shield on TopMetal1, centred
between the top plates, and under it a 2.0 um dummy strip of MIM whose top
plate is tied to the shield through its Vmim. Without that strip the MIM
plates of two cells face each other across 4.01 um, which klayout-pex counts
as a sidewall coupling (section 4). The shields form one grid with a ring
round the units, tied to the Metal5 plane by TopVia1 wherever no MIM lies
within MIM.c, and reach into the top plates of the dummy ring. The ring is
four strips of 3.43 um, the same gap from the units as the units are from
each other, so every unit sees the same shields and strips on all four
sides. The array carries the nofill layers of Metal4, Metal5, TopMetal1 and
TopMetal2 over its whole outline, so that a chip's fill adds no coupling onto
a storage node.

Each unit drops its ST at its top edge. A TopMetal1 tab from the top plate
lands on a TopVia1 over a 0.8 um Metal5 island in a hole of the VSS plane,
and Via4 takes it to Metal4. Below the plane each drop runs down as a Metal4
lane in a slot of a VSS plane on Metal4, 0.6 um from VSS on both sides. The
four lanes of a column are offset by row, so the spans between the two
lanes of every cell nest inside each other, and the eight joining tracks
under the lowest row cross nothing. Each track leaves at its left end
through Via3 and Via2 to a Metal2 stub that runs to the lower edge, under a
VSS plane on Metal3 that covers the tracks and stubs, with VSS on Metal2
between the stubs. ST therefore never runs beside another cell's ST or any
line that moves.

The pins are labelled on Metal2 at the lower edge of the array. The table
below gives them at the refined sizes, x from the array's left edge.

=======  =========  ======================
pin      x (um)     track y (um)
=======  =========  ======================
ST[0]    11.315     8.315
ST[4]    13.215     10.215
ST[7]    15.115     12.115
ST[3]    17.015     14.015
ST[1]    27.575     15.915
ST[5]    29.475     17.815
ST[6]    31.375     19.715
ST[2]    33.275     21.615
VSS      0 to 0.8   Metal2 plane, lower left
=======  =========  ======================

Under the lanes Metal3 and everything below it are free, and the lanes are
not shielded from below there. A block that places cells or wires under the
array must keep moving lines out of the lanes' bands or shield them on
Metal3. TopMetal2 over the array would couple to the top plates directly and
must stay off it.

2 Size
------

At the refined sizes the array is 77.11 um by 88.735 um, 6842 um2, in the
kit's prBoundary. Section 4 of the plan estimates the array with its shields
at about 6,100 um2. The difference is the drop gaps (6.335 um against the
4.7 um that the estimate took for every gap) and the ring strips at the
units' own gap. With the halved unit of the fault cap_halved (0.1135 pF,
8.645 um side) the array is 62.18 um by 74.23 um, 4616 um2.

3 Checks
--------

The table below gives the checks of aram_array, run on 2026-12-22 at the
refined sizes.

===========================================  =========================  ==================================
check                                        result                     run
===========================================  =========================  ==================================
signoff DRC (kit's KLayout deck)             clean                      ``signoff run --only
                                                                        drc,lvs,pex``, 8 s with the
                                                                        other two cells
signoff LVS (Magic and netgen)               match, 16 units and        same run
                                             44 dummy strips
signoff PEX                                  pass                       same run
kit's full DRC deck, run_drc.py              0 errors, 20.7 s           run_drc.py --no_density
--no_density
same, array at the halved unit               0 errors, 19.3 s           same, and
                                                                        tests/test_layout.py in CI
kit's KLayout LVS deck, deep mode            PASS, 4.7 s                ``make lvs-klayout``
ST-to-ST budget on klayout-pex's extraction  pass, 17 s                 ``make check-coupling-kpex``
shield in every gap, on TopMetal1 and MIM    24 gaps, every 0.5 um      tests/test_layout.py, fault
                                                                        shields_deleted
===========================================  =========================  ==================================

4 Couplings
-----------

``make check-coupling`` extracts aram_array with ``signoff extract`` (Magic)
and with klayout-pex 0.6.12 in its 2.5D mode (``make check-coupling-kpex``),
and ``arasize coupling`` prints the total capacitance between every pair of
ST nets of each. The largest pair is held to 310 ppm of the least C_ST of
the sizes file, 0.1575 fF at the 0.508 pF of sf_hot, which is 0.56 mV for a
neighbour rewritten by 1.8 V. ``make study-shields`` adds klayout-pex's
extraction of a copy with tests/faults/shields_deleted.patch applied (both
the TopMetal1 shields and the MIM strips between units removed). The table
below gives the largest pair of each run of 2026-12-22.

============================================  ================  ===========  ========
extraction                                    largest pair      coupling     check
============================================  ================  ===========  ========
Magic (signoff extract), array                none              0.0000 fF    pass
klayout-pex 2.5D, array                       none              0.0000 fF    pass
klayout-pex 2.5D, copy without shields        ST[5]-ST[6]       0.9468 fF    FAIL
============================================  ================  ===========  ========

Neither extractor writes a capacitor between two ST nets of the array, so
there is no ratio to take there. Without shields 11 of the 28 pairs are over
the budget in klayout-pex, and the fault shields_deleted_extracted holds
that in CI. Signoff's Magic figure of the array is not a second opinion,
because Magic reads the nofill layers over the array as obstructions and
loses the metal under them (section 5). Magic, run outside signoff on
signoff's own flattened GDS with the nofill layers (datatype 23) removed and
with the extraction script that signoff writes, gives the figures in the
table below beside klayout-pex (runs of 2026-12-22). The copy without shields there is an earlier draw with
the TopMetal1 shields deleted and no MIM strips.

===========================================  ==================  ==================  =======
figure                                       Magic, no nofill    klayout-pex         ratio
===========================================  ==================  ==================  =======
largest ST pair, array                       none                none                -
largest ST pair, copy without shields        1.215 fF            0.947 fF            1.28
                                             (ST[5]-ST[6])       (ST[5]-ST[6])
ST to VSS over the two units' MIM, ST[2]     33.2 fF             24.8 fF             1.34
ST to VSS over the two units' MIM, ST[0]     50.7 fF             37.9 fF             1.34
===========================================  ==================  ==================  =======

klayout-pex keeps the MIM plates in its netlist, so its ST-to-VSS figure is
taken over the kit model's 454.1 fF of two units. Every ST of the array
carries 33.2 to 50.7 fF to VSS beside its two units in Magic without the
nofill layers (24.8 to 37.9 fF in klayout-pex), and 0.84 to 1.09 fF to the
substrate under its Metal2 stub. Most of it is the Metal4 lanes between
VSS, about 0.22 fF/um in Magic, so the cell with the longest lanes (ST[0],
141 um of Metal4) carries the most. That is 7 to 11 % more capacitance on ST
than the two units, which lowers the droop, the pedestal and the sampled
noise, and spreads C_ST between cells by 4 %.

5 Findings
----------

Signoff's Magic extraction reads the kit's nofill layers (Metal4.nofill and
the others, datatype 23) as obstruction types on the metal planes, and the
metal under them loses its capacitance. In aram_array it gives 6.61 to 7.24
fF from ST to VSS, where the same GDS without the nofill layers gives 33.2
to 50.7 fF, and no capacitor between the plates of two cells on the copy
without shields, where the same copy without the nofill layers gives
1.215 fF. Its LVS of the array still matches. The nofill layers stay,
because they keep a chip's metal fill off the storage nodes, so the
ST-to-ST check is held on klayout-pex's extraction in CI and the Magic row
is listed as a tool row in signoff/pending. The extracted block will carry
the same loss on every ST once it includes the array.

The first draw had TopMetal1 shields only. klayout-pex then gave 0.108 fF
between cells whose units are neighbours up and down, 0.162 fF side by side,
and 0.270 fF between ST[5] and ST[6], which are neighbours both ways. It came
from the sidewall term that klayout-pex's technology gives the MIM layer
(53.1 aF/um, the Metal5 value) between MIM plates 4.01 um apart, which no
TopMetal1 shield interrupts. The dummy MIM strips under the shields remove
it.

The first table of section 4 comes from ``make check-coupling`` and ``make
study-shields``. The Magic runs without the nofill layers were made once on
2026-12-22, outside any make target, with ``magic -dnull -noconsole -rcfile
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`` on the extract.tcl
that ``signoff extract`` leaves in
build/signoff/aram8.extract.aram_array/cells/aram_array/, pointed at a copy of
its flat.gds without the datatype 23 layers. The lane figure of 0.22 fF/um
is Magic's for a 100 um Metal4 line of 0.3 um in a 0.6 um slot of a VSS
plane under Metal5 (22.2 fF, run of 2026-12-22), against 0.18 fF/um from a
hand calculation with the kit's Magic coefficients (two sidewalls of
49.5 aF/um over 0.604 um and the overlap to Metal5).
