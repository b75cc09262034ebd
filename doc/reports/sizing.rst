.. ==============================================================================
.. sizing.rst   closed-form sizes of ARAM8 and their predicted figures
.. ==============================================================================

Closed-form sizing of ARAM8
===========================

1 Design
--------

``arasize size`` reads the characterisation tables and the limits file,
evaluates the closed forms of the architecture's section 3.2 at every corner
and writes design/aram8.json, which the schematic and layout stages read.
Each device is chosen from a short list of sizes, smallest first, until the
rows that it governs hold with a margin of 1.25 at their worst corner. The
steps run in the order below and repeat until no size changes, at most four
times. A final check holds every binding row to the same margin, and a row
that misses it is an error that names the row, so no sizes file is written.

==============  ======================================  =====================================
step            choices                                 governed by
==============  ======================================  =====================================
write gate      0.6 to 4 um, L at the minimum           ST settles to 1 mV within the 1 us
                                                        strobe
select switch   0.6, 1, 2 and 4 um                      on-voltage at the follower current
                                                        under 50 mV
mirror          1 to 8 output units of IBIAS; units     current drop under 2 % at ss_cold
                of L 1, 2 or 4 um and W 20 to 160 um,   and fs_cold; time to 1 mV of both
                fewest units, then least gate area      edges; current, inl, gain
follower MF     L 0.4, 0.7, 1 and 2 um, 5 um fingers    offset, inl, gain, rising settling;
                                                        least gate area
storage CS      2 units of 0.05 to 1.0 pF               droop, pedestal, writeread
==============  ======================================  =====================================

The dummies are half the write gate's width at its length. The inverters of
WR stay at the minimum sizes of the plan.

A row's margin is its limit over its predicted figure, or the figure over the
limit for a lower bound. The gain is measured from unity, so a gain of 0.99
has a margin of (1 - 0.95) / (1 - 0.99) = 5. The settling rows are sized by
the time to 1 mV against the 1 us window, because the residue at 1 us lies
many decades below the limit and says nothing about margin (design review,
R5). Since the mirror's gate kick entered the forms (section 5), the residue
of the rise at 1 us is a few uV, still far below the limit.

2 Sizes
-------

The sizes below come from ``make design`` of 2026-12-22 on the committed
tables.

======  ===================  ==================================================
device  size                 note
======  ===================  ==================================================
CS      0.5 pF, 2 x 0.25 pF  set by droop at ff_hot; 0.45 pF gives a margin of
                             1.22
MWN     0.6/0.45 um          the least width whose half-size dummy is drawable
MWP     0.6/0.40 um          as MWN
MDN     0.3/0.45 um          half of MWN
MDP     0.3/0.40 um          half of MWP
MF      35/0.7 um, ng 7      set by offset, 1.553 mV against 2 mV at ff_hot
MS      0.6/0.45 um          25 mV on-voltage at 8 uA at sf_hot
MBR     50/2 um, 5 fingers   mirror reference at IBIAS = 2 uA
MBO     4 x 50/2 um          8 uA output, set by rising settling; the unit
                             by the current drop at ss_cold and by the
                             gate's return from each edge's kick
======  ===================  ==================================================

The first sizing took MF at 40/0.4 um with 8 fingers, on an offset form that
held only the threshold and mobility terms. The kit's per-instance length
deviation adds about 1.6 mV per device at that length (section 5), so 40/0.4
um now predicts 2.74 mV at tt and 3.12 mV at ff_hot and is ruled out. The
smallest gate that holds the offset row with a margin of 1.25 is 35/0.7 um.

The longer MF needs about 85 mV more gate-source voltage than 40/0.4 um at
8 uA, so a 2.4 V sample puts OUT at 3.188 V at ss_cold and leaves 0.11 V
across the source. The first sizing of 2026-12-22 took 60/4 um units, which
lose 1.93 % of their current there. With the mirror's gate kick in the
settling forms (section 5) those units settle the rise at ff_hot in 0.889 us,
a margin of 1.12: their 3.3 pF gate returns from each edge with a time
constant of 127 ns. A transient of that block gave 0.903 us (section 7). At
4 um no unit both keeps 2 % of headroom and settles with a margin of 1.25, and
at 1 um no unit keeps the headroom, so the search over the unit's length
takes 50/2 um: 1.99 % at ss_cold, a gate time constant of 34 to 44 ns, and
0.786 us to 1 mV at ff_hot, a margin of 1.27. Both margins are thin. The
plan's review asked for 40/4 um units at MF 40/0.7 um (design review, R2).
The sizes do not change the topology of the plan.

3 Predicted figures
-------------------

The table below gives each row's prediction at its worst corner, from
``make design`` of 2026-12-23. The worst corner is the one with the greatest
figure, or the least for a lower bound. The droop row is evaluated at 85 °C
at every process corner, with the leakage tables of tt_85, ss_85, fs_85,
ff_hot and sf_hot in both model modes (section 6). The writeread row is
evaluated at tt, ss_cold and ff_hot only, as the limits file says.

=============  ============  ================  ========  ======
row            limit         prediction        worst     margin
=============  ============  ================  ========  ======
inl            <= 4 mV       0.608 mV          ss_cold   6.58
gain           0.95 to 1.01  0.9973            fs_cold   18.3
pedestal       <= 3 mV       0.758 mV          ff_hot    3.96
droop          <= 5 mV       3.677 mV          ff_hot    1.36
offset         <= 2 mV       1.553 mV          ff_hot    1.29
settle_rise    <= 1 mV       0.786 us to 1 mV  ff_hot    1.27
settle_fall    <= 1 mV       0.255 us to 1 mV  sf_hot    3.92
current        <= 20 uA      10.08 uA          ff_hot    1.98
writeread      <= 4 mV       2.086 mV          ff_hot    1.92
area           <= 10000 um2  8096 um2          all       1.24
noise          <= 300 uV     109.1 uV          sf_hot    2.75
crosstalk      >= 60 dB      not predicted
=============  ============  ================  ========  ======

design/aram8.json holds every row at every corner, the time to 1 mV of both
settling rows and the quantities behind them. At tt the load on OUT is
2.81 pF: the 2 pF pin load, 0.68 pF of seven unselected cells, 112 fF of
follower well and 22 fF of mirror drains. The offset at ff_hot is made of
0.91 mV of threshold, 0.06 mV of mobility, 0.61 mV of length and 0.005 mV of
width mismatch for each device, and 0.02 mV of pedestal mismatch.

4 Follower choice
-----------------

Both followers that the statement of work allows are evaluated with the
chosen sizes, each with a current source of its own kind. The PMOS follower
in its own well loses 1.99 % of its source current at ss_cold for a 2.4 V
sample, with OUT at 3.188 V, and is kept. The isolated NMOS follower puts OUT
at 0.005 V for a 0.6 V sample at ss_cold, where its current sink has lost
92 % of its current, and is rejected. ``arasize size`` prints both lines.

5 Closed forms
--------------

arasize/equations.py holds the closed forms, and arasize/size.py evaluates
them on the tables. The points below are not obvious from the architecture.

- The follower is solved at nine levels from 0.6 V to 2.4 V as a DC point:
  MF's current from the tables with its drain on the select switch equals
  the mirror's output at the voltage left across it. The INL and the gain
  come from the nine outputs by an endpoint fit. The small-signal gain
  gm / (gm + gds,MF + gds,source) is kept beside them in the sizes file.
- The pedestal uses the channel charge of each switch, the gate charge above
  its off value integrated from the cgg tables with the body at its rail.
  The share of that charge that enters ST is taken between 0.35 and 0.5,
  and the variation is the greater of the two ends. The gate's coupling to
  ST when off is the table's cgd_w at VGS 0, the drain overlap with its
  fringe. Until 2026-12-22 it was taken as half of cgg_w at VGS 0, which
  also counted half of the intrinsic gate-bulk capacitance and, for the
  NMOS, the fringe twice (characterisation report, section 1): 0.37 fF
  against 0.23 fF for the 0.6 um NMOS at tt. With half-size dummies the
  overlaps cancel and only the channel charge's difference from one half is
  left, so the row did not move. The same form without dummies gives 1.75 to
  2.53 mV of variation, which is the no_dummies fault's case. It lies under
  3 mV at every corner, so the fault's catch rests on the pedestal bench.
- The droop takes the leakage tables at the held cell's own level, with VIN
  at the other end of the range, scaled by width. It divides by CS alone,
  because MF's gate capacitance follows ST when the cell is selected. Its
  formation is given in section 6.
- C_OUT holds each unselected cell's MF gate capacitance, taken at strong
  inversion, in series with its CS. The follower well is measured on the
  aram_cell layout that the chosen sizes would draw, eight times over, with
  the NWell to substrate junction of the kit's isolation-box diode. The
  mirror drains use the kit's PSP junction parameters. Both junctions are
  averaged over the swing of OUT.
- Settling includes the mirror's gate kick. The output units' gate-drain
  capacitance (4 x 50 um x cgd_w, 34 to 50 fF) couples each edge at OUT into
  the mirror's gate node (1.29 pF at 50/2 um), which the 2 uA diode brings back
  with tau_g = C_gate / gm_ref, 34 to 44 ns. While the gate is off its rest
  the units give gm_out times its offset more or less current. The rise
  slews C_OUT at the mirror's current less that share, with the gate
  following C_gate dx/dt = C_gd dV/dt - gm_ref x, and the fall kicks the
  gate by C_gd dV over its slewed time (equations.edge_kick and
  kicked_slew). After either edge the follower settles its last inverse
  gm/ID with tau = C_OUT / gm' while the gate's excess current decays with
  tau_g, and OUT follows it through the follower (equations.follower_tail);
  the time to 1 mV is the last time that distance exceeds 1 mV. gm' is MF's
  gm less the share that its own gate gives back: ST floats on CS, so it
  follows OUT through MF's gate-source and gate-body capacitance, 11 to 13 %
  of the charge on ST. The falling read's slew is integrated step by step
  through MF and the select switch in series, as before.
- Without the kick, the forms predicted 0.106 us for the fall at tt with
  20/4 um units where a transient gave 0.185 us (the repair's issue), and
  with 60/4 um units 0.140 us where tests/test_settle.py's deck gives
  0.392 us. The gate's tail, not C_OUT / gm, set both.
- The writeread figure is the INL plus the pedestal variation plus the droop
  over the 330 us from the first write to the last read, at the corner's own
  temperature. Its current into ST is formed as the droop's is (section 6),
  from the corner's own leakage tables.
- The offset of a cell pair adds, for each device, the threshold term
  A_VT / sqrt(WL), the mobility term A_u / sqrt(WL) / (gm/ID), and the drawn
  length and width terms, dVGS/dL times sigma_L and dVGS/dW times sigma_W,
  in power, times sqrt(2). The kit's mismatch section moves the length and
  width of every instance by 3 nm sigma whatever its area, so the length
  term does not shrink with the gate and sets a floor at short lengths.
  dVGS/dL is -d(ln ID)/dL over gm/ID from the tables at MF's own operating
  point at 1.5 V. The width term uses the 1 um table's d(ln ID)/dW scaled by
  1 um over MF's whole width, because the kit applies dw to the instance's
  total width. A pedestal term from the mismatch of the write gate and its
  dummies is added in power.
- The area is an estimate: eight cells as drawn, a 4 x 4 array of units with
  1.6 um gaps and a 3 um dummy ring, the mirror, and 20 % for routing.

6 Droop in both model modes
---------------------------

The droop row is sized against the leakage that the silicon has. The kit's
hv PMOS model gives the off write gate far less gate-induced drain leakage
in its post-layout mode (pre_layout=0, which extracted netlists carry) than
in its pre-layout mode, although the device is the same (design review, S7).
The droop is therefore formed in both modes, and the row takes the larger.
CS is never reduced so that a netlist in one mode meets the row or a fault
fails it.

At each case (a 0.6 V sample under VIN at 2.4 V, and a 2.4 V sample under
VIN at 0.6 V, both at 85 °C) the current into ST is formed in each mode from
that mode's leakage table (characterisation report, section 2): the two
write gates off and the two dummies, scaled by width, plus the leakage of the
drawn junctions on ST. The junction term takes every source or drain on ST
that the layout measures for the chosen sizes (one for each write gate, two
for each dummy) and the part of its area and perimeter that exceeds the
kit's default for one terminal of its width, as = W x z1 and
ps = 2 (W + z1) with z1 = 0.34 um from the kit's model file. Each excess is
multiplied by the junction row of its device at the held level. A terminal
drawn smaller than the default is taken at the default. The droop in each
mode and case is that current times 1 ms over CS, with its sign, and the row
figure is the greatest magnitude of the four. The measured cell must give
its junctions on ST, and sizing stops with an error if it does not
(design review, S3).

design/aram8.json gives, at each corner, droop_pre_mv and droop_post_mv
(each mode's signed droop at its worse case), the four droops by mode and
case, junction_06_pa and junction_24_pa, and the droop in the schematic's
own view (pre-layout, default areas), which ``arasize refine`` compares with
the bench. ``arasize size`` prints each mode's droop at its own worst corner
under the row. The table below gives the droops of ``make design`` of
2026-12-23 at CS = 0.5 pF.

=========  ===============  ===============  ===============  ===============  ==========
corner     pre-layout,      post-layout,     pre-layout,      post-layout,     row
           0.6 V (mV)       0.6 V (mV)       2.4 V (mV)       2.4 V (mV)       (mV)
=========  ===============  ===============  ===============  ===============  ==========
tt         +0.818           +0.648           +0.214           +0.214           0.818
ss_cold    +0.494           +0.491           +0.175           +0.175           0.494
ff_hot     +3.677           +1.605           +0.263           +0.262           3.677
fs_cold    +0.539           +0.515           +0.189           +0.189           0.539
sf_hot     +1.579           +0.942           +0.244           +0.244           1.579
=========  ===============  ===============  ===============  ===============  ==========

The pre-layout mode is the larger at every corner, so the row and CS are
those of the earlier sizing. The drawn junctions on ST exceed the default
by 0.015 um2 and 0.05 um on the PMOS write gate and by 0.0075 um2 and
0.05 um on each side of the PMOS dummy. The NMOS terminals are drawn at the
default. The excess adds 1.34 fA at a 0.6 V sample and 0.57 fA at 2.4 V,
0.003 mV of droop at ff_hot.

7 Cross-checks
--------------

tests/test_equations.py compares each closed form at one point with a hand
calculation written out in the test, and tests/test_size.py compares the
follower model and the load of an unselected cell with ngspice, at the sizes
of the first sizing (MF 40/0.4 um, 20/4 um mirror units), which the test
fixes. The figures below come from the runs of 2026-12-21.

- Follower: tests/cases/follower_op.sp, an op run of MF 40/0.4 um, the
  select switch and the mirror at ss_cold. OUT was 3.1111 V for a 2.4 V
  sample and 1.3231 V for a 0.6 V sample, against 3.1057 V and 1.3245 V from
  the tables. The currents were 7.9446 uA and 8.0229 uA, both within 0.01 %.
  The tables give a gain of 0.9896 against 0.9933 simulated, so they predict
  about 1.5 times the gain error of the simulation. The current drop at
  2.4 V was 0.69 % simulated against 0.66 %. The bounds in the test are
  20 mV, 0.5 % and 0.5 points.
- At tt and ff_hot, outside the test, the same deck put OUT 10 to 17 mV above
  the tables at both levels. The tables are for 1 um wide devices and MF has
  5 um fingers.
- Follower at the committed sizes: the same circuit generated from
  design/aram8.json (MF 35/0.7 um, four 50/2 um units) at ss_cold, run on
  2026-12-22 by the test of the committed sizes with the same bounds. OUT
  was 3.1920 V and 1.3967 V against 3.1885 V and 1.3930 V from the tables,
  and the currents 7.852 uA and 8.052 uA against 7.841 uA and 8.061 uA. The
  current drop at 2.4 V was 1.85 % simulated against 1.99 % from the tables,
  so the 2 % headroom condition holds in the simulation with a little more
  room than the sizer counts. With the 60/4 um units of the first sizing of
  the day the drop was 1.67 % against 1.93 %.
- INL at the committed sizes: the same circuit at all nine levels, each
  follower with its own mirror, at ss_cold, the row's worst corner, by
  tests/test_size.py within 30 %. On 2026-12-22 the endpoint fit of the
  simulated outputs was 0.673 mV against 0.608 mV from the tables. A probe
  of the same deck outside the test gave 0.188 mV against 0.150 mV at tt and
  0.118 mV against 0.114 mV at ff_hot.
- Unselected cell: tests/cases/unselected_ramp.sp ramps OUT by 1.8 V past one
  unselected cell at tt and integrates the current. It drew 67.2 fF of
  charge per volt, against 70.3 fF from the tables. The bound is 10 %.
- The small-signal gain error at 1.5 V and tt is 0.0087, against 0.0072 from
  the slope of the DC solution between 1.4 V and 1.6 V. The test's bound is
  50 %.

The offset form is compared with a mismatch simulation by ``arasize
offset``. It runs one operating point of 40 follower pairs, each follower
with its select switch and an ideal source at the read current of the sized
mirror, gate at 1.5 V, in the kit's mismatch section with a fixed seed
(``.option seed``). Every instance draws its own deviations, so one run gives
every pair. The pairs have no write gate, so the prediction here leaves out
the pedestal term (0.02 mV). tests/test_offset.py holds the prediction within
30 % of the 40-pair sigma at tt with seed 101, at MF 40/0.4 um and at the
sized MF, and checks that the threshold and mobility terms alone fall outside
that band at 40/0.4 um. The table below comes from ``make study-offset`` of
2026-12-22.

=======  ============  ===========  =====  =========  =========  =====
corner   MF            pairs        seed   predicted  sampled    ratio
=======  ============  ===========  =====  =========  =========  =====
tt       35/0.7 um     40           101    1.483 mV   1.713 mV   0.87
tt       35/0.7 um     40           202    1.483 mV   1.215 mV   1.22
tt       35/0.7 um     400          101    1.483 mV   1.553 mV   0.95
tt       35/0.7 um     400          202    1.483 mV   1.429 mV   1.04
tt       40/0.4 um     40           101    2.740 mV   2.662 mV   1.03
tt       40/0.4 um     400          101    2.740 mV   2.559 mV   1.07
ff_hot   35/0.7 um     400          101    1.553 mV   1.594 mV   0.97
ff_hot   35/0.7 um     400          202    1.553 mV   1.472 mV   1.06
ff_hot   40/0.4 um     400          101    3.124 mV   2.818 mV   1.11
=======  ============  ===========  =====  =========  =========  =====

With 400 pairs the form lies within -5 % and +11 % of the sampled sigma. A
sigma from 40 samples scatters by about 11 % (one standard deviation), which
the two seeds at 40 pairs show. At 40/0.4 um the threshold and mobility terms
alone give 1.593 mV at tt, 0.60 of the sampled 2.66 mV. The design review
(S4) found 2.61 mV at the same size from a cell-pair run with one seed a
run, which agrees with the follower pairs.

The settling forms are compared with a transient of the sized block by
tests/test_settle.py, at tt and ff_hot within 30 %. Its deck holds eight
cells with MF, MS, both write gates, their dummies and two cap_cmim units
each, the mirror from an ideal 2 uA IBIAS, and 2 pF plus the computed well
capacitance on OUT. Cell 0 is written with 0.6 V and cell 1 with 2.4 V, each
while selected with WR released 0.3 us before SEL, then cell 0 is read after
cell 1 and cell 1 after cell 0. The test also holds both output levels within
20 mV and the mirror gate's excursion at each edge within 30 %. It steps
the transient at a 2 ns print step, which gave the same times and
excursions to four digits as 0.5 ns at tt in 3.0 s instead of 11.4 s. The
table below comes from its deck on 2026-12-22 at the committed sizes.

=======  ========================  =========  =========  =====
corner   figure                    predicted  simulated  ratio
=======  ========================  =========  =========  =====
tt       rise, time to 1 mV        0.768 us   0.774 us   0.99
tt       fall, time to 1 mV        0.222 us   0.206 us   1.08
tt       gate up during the rise   2.85 mV    3.00 mV    0.95
tt       gate down at the fall     29.6 mV    30.1 mV    0.98
ff_hot   rise, time to 1 mV        0.786 us   0.800 us   0.98
ff_hot   fall, time to 1 mV        0.253 us   0.239 us   1.06
ff_hot   gate up during the rise   3.34 mV    3.54 mV    0.94
ff_hot   gate down at the fall     31.9 mV    31.4 mV    1.02
=======  ========================  =========  =========  =====

The same deck at the first sizes of the day, with four 60/4 um units, gave
0.854 us and 0.392 us at tt and 0.903 us and 0.451 us at ff_hot for the rise
and the fall, against 0.848, 0.399, 0.889 and 0.461 us from the forms with
the kick (a probe outside the tests). The simulated rise at ff_hot is 0.801
us, a margin of 1.25 on the window, so the thin predicted margin holds in
the simulation too.

tests/test_size.py also holds the droop of the cell with its capacitor
halved against a 1 ms transient of the held node at ff_hot, within 20 %:
7.34 mV predicted against 7.27 mV simulated on 2026-12-22, past the 5 mV row.
The node starts from an operating point with .ic; with uic the cap_cmim
subcircuit's own nodes start at 0 V and pull ST to 23 mV at once.

The pedestal prediction is not yet compared with a simulation of the cell.
That comparison stays in the row arasize:agreement of signoff/pending.

8 Run time
----------

``arasize size`` took 16 s on the development machine on 2026-12-22 under
``taskset -c 0,1``, most of it in the search over the mirror's units,
lengths and widths and over MF's lengths and widths. It was 11 s before the
mirror's length joined the search. ``make study-offset``, sixteen
runs of ``arasize offset`` with 40 or 400 pairs, took 68 s.

On 2026-12-23, with the model modes and junctions in the droop, ``arasize
size`` took 36 s under ``taskset -c 2,3`` and ``make design`` 40 s. A
profile of the same run put 8 s in the 77 measurements of the cell, which
now draw it to find its junctions on ST, and about 1.4 s in the droop's
junction terms. The rest is the same search. ``make refined`` took 280 s,
and ``make characterise size refine`` for signoff's rebuilt check 304 s.

9 Open points
-------------

- The crosstalk row has no closed form in the tables. The schematic's models
  have no source-drain capacitance (design review, R8), so it is left to the
  bench on the extracted netlist.
- The share of channel charge into ST (0.35 to 0.5) is an assumption for a
  1 ns edge. ``arasize refine`` compares the signed pedestal with the bench,
  and the form misses it with and without dummies (section 10).
- The leakage of the 0.3 um dummies and 0.6 um switches is scaled from 1 um
  devices. The junction perimeter that does not scale with width is left
  out, which makes the droop somewhat optimistic for narrow devices. For the
  0.6/0.4 um write gate at ff_hot an op run of the gate itself gave 1.507 pA
  in the pre-layout mode against 1.504 pA scaled from the table, 0.2 % apart
  (tests/test_characterise.py, 2026-12-23).

10 Refinement
-------------

``arasize refine`` starts from the sizes of section 2, simulates the
schematic benches at each row's worst corner, corrects the forms by the
ratio of simulated to predicted value and minimises the block's area again
with COBYQA. The run of ``make refined`` on 2026-12-23 stopped after two
rounds, when no size moved, with 20 ngspice runs in 280 s on two cores. The
table below gives both sets of sizes; the netlist and layout stages read the
refined ones from design/aram8.refined.json.

=============  ==================  ==================
size           closed form         refined
=============  ==================  ==================
storage unit   0.25 pF             0.227 pF
write gate     0.6 um              0.6 um
select switch  0.6 um              0.605 um
MF             7 x 5/0.7 um        7 x 6.665/0.7 um
mirror unit    50/2 um, 5 fingers  31.695/2 um, 3 fingers
mirror units   4                   5
=============  ==================  ==================

The simulated rise to 1 mV at ff_hot was 0.839 us at the closed-form sizes,
7 % above its form, so the rows held a margin of only 1.19 on the bench. The
fifth mirror unit raises the read current to 10 uA and the rise takes
0.714 us at the refined sizes, a margin of 1.40. The wider MF brings the
sigma of 400 follower pairs at ff_hot from 1.595 mV to 1.43 mV, below the
1.5 mV that the refinement holds. The droop form reads 3 % above the bench,
so the storage unit shrinks until the bench's droop at ff_hot is 3.94 mV, a
margin of 1.27. doc/reports/agreement.rst gives every prediction beside its
simulated value.

The bench runs the schematic, in the pre-layout mode at the kit's default
areas, so the droop is compared in that view (droop_schematic_06_mv and
droop_schematic_24_mv), and its ratio then scales the design figure of
section 6. At the refined sizes the design figure at ff_hot is 4.047 mV in
the pre-layout mode and 1.767 mV in the post-layout mode, and the form in
the schematic's view gives 4.044 mV. The run before the model modes entered
the droop, on 2026-12-22, ended at MS 0.6 um, MF 7 x 6.705/0.7 um and
mirror units of 31.53/2 um from the same first round of runs. The
optimiser's path moves with the droop and writeread terms, 0.1 % larger, so
these three sizes moved by one or a few grid steps and the storage unit did
not.

The signed pedestal misses the band. With half-size dummies the form cancels
the channel charge exactly at the fast-edge share, and at the slow-edge share
it predicts +0.48 mV at 0.6 V and -0.31 mV at 2.4 V at ff_hot, where the bench
reads -0.35 mV and -0.46 mV. Without dummies the form gives -2.10 mV and
+0.08 mV at tt and the bench -3.60 mV and +0.68 mV. Taking the overlap terms
as they are, the bench figures of the run of 2026-12-22 (0.01 to 0.04 mV
from these) needed a share of 1.06 of the NMOS channel charge at 0.6 V and
0.85 of the PMOS charge at 2.4 V, which no split of the charge between VIN
and ST can give. The charge split alone is therefore not the
missing term. WRB rises before WRD falls, so the PMOS overlap kick lands while
the NMOS still holds ST; that moves the 0.6 V step by about -0.6 mV but not
the 2.4 V step.

``make study-pedestal`` reads ST of cell 0 80 ns after WR falls, before the
write slot's select ends, and again at the read. The table below gives its
run of 2026-12-22 at the refined sizes of that day: the write gate's own
step, and the residue that the select cycle between the two leaves on ST. While the cell
is deselected OUT rises, and ST follows it by 54 to 76 mV through the
follower's gate before it comes back at the read.

==========  =======  ========================  ========================
netlist     corner   gate step, 0.6/1.5/2.4 V  select residue, same
==========  =======  ========================  ========================
dummies     tt       -0.26 / -0.21 / -0.17 mV  -0.54 / -0.01 / -0.02 mV
dummies     ff_hot   -0.29 / -0.26 / -0.23 mV  -0.05 / -0.56 / -0.19 mV
no dummies  tt       -2.84 / -1.46 / +0.70 mV  -0.77 / -0.82 / -0.02 mV
no dummies  ff_hot   -3.31 / -1.60 / +0.95 mV  -0.08 / -0.03 / -0.19 mV
==========  =======  ========================  ========================

The select residue is up to 0.8 mV, moves from level to level without a
trend, and is not in any form. It is part of the pedestal that the bench
reads at OUT, which is why the with-dummies variation on the bench (0.49 to
0.68 mV) is set more by it than by the gate. The gate step alone still
misses the form without dummies, by 1.35 to 1.37 times at 0.6 V and by 5 to
9 times at 2.4 V, so the form is left as it is and the miss stays listed.
