.. ==============================================================================
.. design_review.rst   findings of the plan review and their cover
.. ==============================================================================

ARAM8 design review
===================

1 Findings
----------

The findings below come from the ARAM8 design review of the plan (section 1),
held against the statement of work before any design work. Each finding gives the failing case, its severity, the fix taken
into the plan or the reason for none, and the test or run that covers it. A
cover marked *not built yet* comes with a later part and is listed in
``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A 2.4 V sample written after a 0.6 V one with a 0.5 us strobe is frozen
       while OUT is still 0.4 V short of its level and reads back 31 to 45 mV
       high. The 1.0 V background reads then fall 6.6 to 10.4 mV off the
       endpoint line. The unselected cells add about 0.08 pF each to OUT.
     - WR[k] is held 1 us after SEL[k] rises and SEL[k] 0.1 us longer. The
       settling closed form counts the unselected cells in C_OUT.
     - the unselected cell's term of C_OUT against a ramp of one cell in
       tests/test_size.py; writeread row at tt, ss_cold and ff_hot on the
       schematic by the writeread bench and ``make writeread-schematic``;
       on the extracted netlist not yet, because ARAM8 is not drawn
   * - R2
     - high
     - At ss_cold a 2.4 V sample leaves 0.12 V across the current source. A
       40/4 um output unit gives 8.0 to 7.2 uA across the range and 5.2 mV of
       INL.
     - Output of four 40/4 um units on a 40/4 um reference. Headroom is a
       current drop of at most 2 % read from the ss_cold and fs_cold tables.
       ``arasize size`` now sizes the units, their length and width, and with
       MF at 35/0.7 um and the mirror's gate kick in the settling forms it
       takes four 50/2 um units, which lose 1.99 % at ss_cold (1.85 % in
       ngspice); at 4 um no unit keeps both the headroom and the rise's margin.
     - unit test of the headroom check just past 2 % in
       tests/test_equations.py; the follower and mirror against an ngspice op
       at ss_cold in tests/test_size.py; inl row at every corner, held on
       the schematic by the readback bench
   * - R3
     - high
     - With no cell selected during the hold, OUT rises to VDD, ST is coupled
       up to 1.1 V and the droop reads 1.4 mV instead of 3.6 mV, so a halved
       CS is missed.
     - The droop bench keeps the held cell selected for the whole 1 ms, and the
       closed form uses that ST level.
     - droop row at 85 C at every corner, held on the schematic by the droop
       bench with the cell selected; fault cap_halved
   * - R4
     - medium
     - With WR taken from the pin, no_dummies gives 2.4 to 2.9 mV of pedestal
       variation at 10 ns edges and is missed. A bench that probes ST crashes
       under a layout fault.
     - Two inverters in each cell give WRB and WRD. The pedestal is read at OUT
       and the benches use 1 ns edges, with one recorded run at 10 ns.
     - the inverters MIN1/MIP1 and MIN2/MIP2 are in xschem/aram_cell.sch and
       its layout; pedestal row read at OUT, fault no_dummies, and the 10 ns
       run of ``make study-edges``
   * - R5
     - medium
     - The settling residue at 1 us and the pedestal variation lie near zero
       and move with edges and tolerances, so a 30 % band on them fails a
       correct design and ratio correction makes SLSQP diverge.
     - Only signed quantities well away from zero are compared and corrected.
       A failed or infeasible optimisation is an error. The schematic benches
       run the kit's pre-layout model mode, whose hv PMOS leakage is about
       twice what the extracted netlist shows (S7), so refine sizes the droop
       against the schematic and never against a post-layout-mode run.
     - ``arasize refine`` and doc/reports/agreement.rst, rebuilt in CI;
       tests/test_refine.py: test_band_edges, test_swapped_sign_fails_the_band,
       test_ratio_above_and_below_the_prediction,
       test_ratio_applies_only_above_a_tenth_of_the_limit,
       test_ratio_that_moves_past_the_band_is_a_missing_term,
       test_start_that_no_size_meets_names_the_row,
       test_optimiser_at_its_evaluation_limit_is_an_error,
       test_trial_steps_off_the_grid_are_evaluated_on_it,
       test_two_rounds_on_one_row, test_fifth_round_is_an_error,
       test_bench_result_without_its_figure_is_an_error,
       test_committed_corrected_margins_are_the_benches_margins;
       tests/test_simulate.py for missing and garbled bench logs
   * - R6
     - medium
     - At ngspice's default tolerances a held 2.4 V node gains 1.3 mV in every
       10 us cycle from solver charge error alone.
     - reltol=1e-4, abstol=1e-14 and chgtol=1e-17 in the sign-off
       configuration and in arasize's runner.
     - the [spice] section of the locked limits; sixteen-cycle hold-only run
       against tighter tolerances (``make study-tolerance``, *Held storage
       nodes against solver tolerances, ARAM8 study*)
   * - R7
     - medium
     - The kit's Magic rules extract no n-well capacitance, so the follower
       well's 60 fF on OUT is missing from the signed-off netlist.
     - The settle and write-and-read benches add the well capacitance that
       arasize computes from the drawn well.
     - CWELL on OUT in every bench deck, written by ``arasize netlist``;
       settle row; writeread row and the comparison with the klayout-pex
       netlist (not built yet)
   * - R8
     - medium
     - Crosstalk by .ac reads -160 dB on the schematic, and at 85 C the AC
       operating point lets held nodes float and cuts the follower off.
     - Crosstalk is a transient with a 1 MHz sine on VIN and a Fourier term at
       OUT, judged on the extracted netlist.
     - crosstalk stretch row, a 1 MHz transient with a fitted Fourier term,
       on the schematic; on the extracted netlist not yet
   * - R9
     - medium
     - 36 full-size MIM units with their spacings take 7200 um2 and the devices
       2600 um2, so the 0.01 mm2 row is missed before routing.
     - A ring of narrow dummy MIM strips around the 4 x 4 array.
     - aram_array draws the ring as four 3.43 um strips at the units' own
       gap, matched as cap_cmim devices on VSS by signoff's LVS and
       ``make lvs-klayout``; the array is 6842 um2 (*ARAM8 capacitor
       array*, section 2); the area stretch row waits for the block
   * - R10
     - medium
     - A 1 ms droop run at the default time step takes about 6 minutes.
     - The droop deck sets a maximum time step.
     - the droop deck's 0.5 us step limit, checked against 0.1 us; its run
       time in *ARAM8 benches on the schematic*, section 2, and the CI time
       in *Run times*
   * - R11
     - high, next release
     - ARAM32 on one follower puts 2.6 pF of unselected cells on OUT and misses
       the settling row at 8 uA or the INL row at 16 uA.
     - Four groups of eight cells with their own wells, sources and current
       branches, to be reviewed again before it is drawn.
     - ARAM32 settle and inl rows (next release)

2 Second review
---------------

A second reading of the plan and of the landed sample cell found the cases
below. The figures of S1 come from the study run ``make study-body`` of
2026-12-21 (one aram_cell, an ideal 8 uA source and 2 pF on OUT, nine levels
from 0.6 V to 2.4 V), reported in *Follower well on VSS, one-cell study*,
section 2. The figures of S2 come from ``make study-gmin`` of 2026-12-21,
reported in *Hold droop against gmin, one-cell study*, section 2. The device
areas of S3 were read from the extracted aram_cell of ``make signoff`` of
2026-12-21. Its droop figures come from finding S3 of the ARAM8 design review,
section 1, and were not rerun here. The cell-pair figure of S4 and the
klayout-pex run of S5 also come from that review and were not rerun. The
follower-pair figures that cover S4 come from ``arasize offset`` of
2026-12-22, reported in *Closed-form sizing of ARAM8*, section 6. The
figures of S7 come from finding S7 of the ARAM8 design review, section 1, and
were not rerun here. The figures of its cover are given in *ARAM8 layouts*,
section 4.7.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - medium
     - A dead output passes the rows that are differences at OUT. With the
       follower well on VSS the source junction clamps OUT near 0.75 V, so the
       nine reads span only 17 to 32 mV. The endpoint fit still gives 13.6 to
       26.5 mV of INL at the five corners in the study, because the first read
       lies below the clamp, but an output held flat at every level (no bias,
       or a clamp below the 0.6 V read) would pass INL, pedestal, droop and
       settling.
     - The binding row gain, the 2.4 V read minus the 0.6 V read over 1.8 V,
       between 0.95 and 1.01. The study reads 0.998 with the well on OUT and
       0.010 to 0.018 with it on VSS. The INL row stays a pure endpoint fit.
     - gain row at every corner, printed by the readback bench; the second
       body_to_ground fault entry, body_to_ground_gain, which fails the gain
       row
   * - S2
     - high
     - At ngspice's default gmin of 1e-12 S a 2.4 V sample written into one
       cell and held for 1 ms at tt and 85 C loses 18.5 mV, and 18.75 mV at
       27 C and -20 C, while the operating-point current into ST is 0.09 pA.
       A droop row judged at that gmin fails a sound design.
     - gmin=1e-15 in the [spice] options of the limits file, which arasize's
       runner reads. The same run then gives -0.197 mV, and -0.201 mV at
       1e-16 S, against -0.180 mV from the operating-point current and the
       capacitance on ST.
     - the [spice] section of the limits file; ``make study-gmin``; a test
       that the runner's options equal the limits file's; droop row
   * - S3
     - medium
     - Magic's extraction of aram_cell puts as=2.892 um2 and ps=23.56 um on
       the source of MDP (node ST), where its drain of the same drawn size has
       0.1095 um2, and as=0 on the source of MDN. The extracted droop at
       ff_hot with a 0.6 V sample is then 2.03 mV against 3.61 mV on the
       schematic, so a halved CS reads about 4 mV and cap_halved is missed on
       the extracted netlist.
     - The p+ and n+ areas on ST are measured from the drawn layout and
       compared with Magic's and klayout-pex's device areas, with a 'tool:'
       pending row and the drawn figure if Magic's is wrong. CS is sized from
       the droop with the leakage of the drawn junctions, and is never made
       weaker for the fault.
     - droop row on the extracted netlist; cap_halved fault; the pairing of
       every junction on ST with the drawn island in ``make check-droop``,
       and the areas from the drawing, Magic and klayout-pex in *ARAM8
       layouts*, section 4.7
   * - S4
     - high
     - The sizer chose MF at 40/0.4 um with 8 fingers and predicted an offset
       sigma of 1.594 mV, a margin of 1.25. A 40-sample mismatch run of the
       cell pair at those sizes (cell 0 and cell 7 written at 1.5 V, seeds
       101 to 140) gave 2.61 mV, because the kit's mismatch section moves the
       drawn length and width of every instance by 3 nm sigma, which does not
       shrink with area, and at 0.4 um the follower's gate-source voltage
       moves by about 0.5 mV per nm of length. The closed form held only the
       threshold and mobility terms.
     - The offset form adds the length and width terms, each the follower's
       gate-source sensitivity at its operating point times the kit's
       per-instance sigma. ``arasize characterise`` gives d(ln ID)/dL and
       d(ln ID)/dW at every table point from 3 nm steps either side, and all
       four mismatch parameters are read from the kit's file. The sizer now
       takes MF at 35/0.7 um with 7 fingers (1.553 mV at ff_hot, margin
       1.29).
     - ``arasize offset``: the closed form against 40 fixed-seed follower
       pairs at 40/0.4 um and at the chosen size, within 30 %, in
       tests/test_offset.py; offset row over 40 samples, held on the
       schematic by the mismatch bench
   * - S5
     - medium
     - klayout-pex requires Python 3.12 or later and does not install under
       the tool's Python 3.11. In a virtual environment of its own it
       extracts aram_cell through the kit's KLayout LVS deck and gives each
       dummy its own drawn diffusion, where Magic lumps both onto one
       terminal (S3).
     - klayout-pex runs as a step of its own in a Python 3.12 or later
       virtual environment that .ci/run creates.
     - the klayout-pex step and its report (not built yet); the S3 area
       comparison of *ARAM8 layouts*, section 4.7
   * - S6
     - high
     - The kit's KLayout LVS deck excludes every gate under drawn nSD, and the
       hv NMOS primitive and the ntap ring drew nSD, so the deck found only
       the five PMOS of aram_cell. xschem's ngspice netlist also writes every
       MOSFET as an X call, which the deck's reader skips.
     - The NMOS and the ntap ring are drawn without nSD, as the kit's own
       nmosHV and ntap1 are. ``arasize netlist`` writes an LVS netlist of
       every cell with xschem's LVS netlist mode (M cards), and
       ``make lvs-klayout`` runs the deck in deep mode on every drawn cell in
       CI.
     - ``make lvs-klayout`` on aram_cell and aram_capunit; the fault
       width_drawn; tests/test_lvs.py; the nSD tests of tests/test_layout.py;
       ARAM8 once drawn (not built yet)

   * - S7
     - high
     - Extracted devices carry pre_layout=0, and in that mode the kit's hv
       PMOS model shortens its overlap length from 34.7 nm to 10.7 nm, and
       with it the gate-induced drain leakage of the write gate. One write
       gate off at ff and 85 C leaks 1.51 pA in the pre-layout mode and
       0.57 pA in the post-layout mode. The droop bench at ff_hot reads
       3.62 mV on the schematic and 1.61 mV on the schematic with
       pre_layout=0, so a halved CS meets the 5 mV row on the netlist that
       signoff judges and cap_halved is missed there.
     - The silicon is the same in both modes, so CS stays sized against the
       larger leakage of the two (P6). ``arasize characterise`` writes the
       leakage tables in both modes, and ``arasize size`` takes the larger at
       each point with the drawn junctions on ST added. ``make check-droop``
       runs the droop bench on signoff's extraction of aram8 with
       pre_layout=1 restored on every MOS, beside the extraction as it is,
       and fails when the larger figure exceeds 5 mV. cap_halved keeps its
       spec:droop entry, listed as a tool row where it is missed.
     - ``make check-droop`` in CI; the fault cap_halved_physical; the write
       gate's leakage in both modes against the tables and a second ngspice
       run; the stand-in test of tests/test_droop.py against the tables

3 Layout review
---------------

The findings below come from the layout review of the ARAM8 design review
(section 1, L1 to L4). The coupling figures of L2 come from
``make check-coupling`` of 2026-12-22, which reads signoff's Magic extraction
of aram_cell and holds each coupling to its budget scaled to the least C_ST
of design/aram8.json (0.525 pF at sf_hot). The figures before the fix are the
review's.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - high
     - Two storage units at the closest legal pitch couple their top plates
       by 0.8 to 1.0 fF, and in a common-centroid array a held sample moves
       by about 6 mV when a neighbouring cell is rewritten by 1.8 V.
     - A VSS shield on TopMetal1 between units of different cells and a
       budget of 0.17 fF between the storage nodes of any two cells. The
       array also puts a dummy MIM strip on VSS under every shield, because
       klayout-pex counts a sidewall coupling between the MIM plates of two
       cells that the TopMetal1 shield does not cut.
     - ``make check-coupling`` on klayout-pex's and signoff's extraction of
       aram_array in CI (no ST-to-ST capacitor in either, budget 0.1575 fF),
       with its tests in tests/test_coupling.py; the faults shields_deleted
       (the shield test of every gap) and shields_deleted_extracted
       (klayout-pex, 0.947 fF); ``make check-coupling`` on signoff's
       extraction of aram8 (largest pair ST[0]-ST[4], 0.0026 fF); the
       writeread row on the extracted block
   * - L2
     - medium
     - The landed cell put ST 0.912 fF from VIN and 1.778 fF from WRD against
       1.090 fF from WRB, because ST ran on a Metal3 track between the WRD
       and VIN tracks. That caps the crosstalk row near -56 dB and leaves
       about 4 mV of pedestal that the dummies do not cancel.
     - ST has no Metal3 track. It runs on one Metal2 trunk from the
       follower's gate to the top pin, the write gates are placed with their
       ST columns on it, the ST columns of each write gate and its dummy are
       joined on Metal1 at the devices' feet, and supply shields run beside
       the trunk across both rings. The cell now gives 0.239 fF to VIN
       (budget 0.286 fF), 0.030 fF to WR (0.048 fF) and 0.363 fF to WRB
       against 0.327 fF to WRD, a difference of 0.036 fF (0.095 fF).
     - ``make check-coupling`` in CI, with its tests in
       tests/test_coupling.py; the whole block's budgets on signoff's
       extraction of aram8 (ST to VIN at most 0.2405 fF against 0.2769 fF,
       WRB minus WRD at most 0.0382 fF against 0.0914 fF) and the crosstalk
       row on the extracted block
   * - L3
     - high
     - A two-cell block of labelled cells fails the kit's KLayout LVS in flat
       mode, because the cells' pin labels merge into the block's net names.
     - The deck runs in deep mode. ``make lvs-klayout`` already uses deep
       mode on every cell.
     - ``make lvs-klayout`` on aram8 in CI (PASS in deep mode); the two-cell
       case as a test (not built yet)
   * - L4
     - medium
     - The unit pitch, the ST drop gap and the shields put the block near
       the 0.01 mm2 stretch row.
     - The area is computed from the rules and measured as drawn.
     - aram_array as drawn, 77.11 um by 88.735 um (6842 um2) with drop gaps
       of 6.335 um and shield gaps of 4.01 um, clean on signoff's DRC and
       the kit's full deck; the area stretch row on the drawn aram8,
       86.48 um by 119.525 um (10337 um2, 3.4 % over the row)

A review of the layout code found the three faults below, each shown on the
landed code and covered by a test of tests/test_layout.py.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - failing case
     - fix
     - covered by
   * - A gate length on an odd 5 nm step was drawn at another length. A
       5.0/0.405 um PMOS of 8 fingers came out as six fingers of 0.40 um and
       two of 0.41 um, because each finger was snapped at its centre plus
       and minus half the length.
     - Each gate is placed by its left edge.
     - the drawn-gate test at 0.405 um and 0.455 um
   * - The cell's top and bottom margins were half of NW.b, but the well at
       the top is on VDD and the one at the bottom on OUT, so two cells
       stacked the same way up failed NW.b1 across the whole seam.
     - Both margins are half of NW.b1 (0.9 um), so cells stack either way
       up. The top pins end half of Mn.b short of the edge, so that two cells
       stacked top to top keep them apart.
     - a column of four cells and a row of three, at every seam, clean on the
       kit's full DRC deck, and the same stack pulled in by 0.01 um, which
       fails NW.b1
   * - The test of the follower well compared follower_well() with itself,
       so a well 3 um too tall passed.
     - The test finds the drawn NWell around MF and holds it to the ntap ring
       that encloses MF, grown by NW.e1, and to the area that measure()
       reports.
     - test_follower_well_is_its_ring_and_the_measured_one

4 Benches and faults
--------------------

The block benches and faults of *ARAM8 benches on the schematic* cover the
findings below. Until ARAM8 is drawn they hold the schematic through each
row's schematic item of ``signoff run``.

=====================  ==================================================
bench or fault         findings covered
=====================  ==================================================
readback               R2 (inl row at ss_cold), S1 (gain row)
pedestal               R4 (read at OUT, 1 ns edges, 10 ns study run)
droop                  R3 (cell selected for the whole hold), R10 (step
                       limit), S2 (gmin of the limits file)
settle                 R1 (C_OUT with the unselected cells), R7 (CWELL)
supply                 current row, bias branch included
mismatch               S4 (offset over 40 fixed-seed samples)
writeread              R1 (1 us strobe), R6 (solver tolerances), R7
                       (CWELL), L2 (VIN moved 1.8 V between rounds)
crosstalk              R8 (transient, not .ac)
noise                  noise stretch row, kT/C of ST in track mode and
                       the follower at OUT in read mode
cap_halved             R3, S3 (spec:droop, missed on the extraction and
                       listed as a tool row)
cap_halved_physical    S3 and S7 (make check-droop)
no_dummies             R4
body_to_ground         S1 (inl row)
body_to_ground_gain    S1 (gain row)
body_to_vdd            the ordinary body effect of a follower well on VDD
=====================  ==================================================
