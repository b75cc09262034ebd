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
signoff/pending. The couplings of ST in the whole block, with the capacitor
array, VIN across the block and the crosstalk row, wait for the drawn block.
