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
mirror units    1 to 8 output units of IBIAS            time to 1 mV after a select, current
mirror unit W   20 to 160 um, L 4 um                    current drop under 2 % at ss_cold
                                                        and fs_cold; inl, gain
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
R5).

2 Sizes
-------

The sizes below come from ``make design`` of 2026-12-21 on the committed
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
MF      40/0.4 um, ng 8      set by offset, 1.594 mV against 2 mV
MS      0.6/0.45 um          25 mV on-voltage at 8 uA at sf_hot
MBR     20/4 um, 2 fingers   mirror reference at IBIAS = 2 uA
MBO     4 x 20/4 um          8 uA output, set by rising settling
======  ===================  ==================================================

The plan's review asked for 40/4 um mirror units (design review, R2), when
MF was 40/0.7 um. The shorter MF needs about 75 mV less gate-source voltage,
so a 2.4 V sample leaves 0.19 V across the source at ss_cold instead of
0.12 V, and 20/4 um units keep the current within 0.66 %. The sizes do not
change the topology of the plan.

3 Predicted figures
-------------------

The table below gives each row's prediction at its worst corner. The worst
corner is the one with the greatest figure, or the least for a lower bound.
The droop row is evaluated at 85 °C at every process corner, with the
leakage tables of tt_85, ss_85, fs_85, ff_hot and sf_hot. The writeread row
is evaluated at tt, ss_cold and ff_hot only, as the limits file says.

=============  ============  ================  ========  ======
row            limit         prediction        worst     margin
=============  ============  ================  ========  ======
inl            <= 4 mV       0.415 mV          ss_cold   9.64
gain           0.95 to 1.01  0.9895            ss_cold   4.78
pedestal       <= 3 mV       0.798 mV          ff_hot    3.76
droop          <= 5 mV       3.674 mV          ff_hot    1.36
offset         <= 2 mV       1.594 mV          ff_hot    1.25
settle_rise    <= 1 mV       0.653 us to 1 mV  ff_hot    1.53
settle_fall    <= 1 mV       0.121 us to 1 mV  sf_hot    8.24
current        <= 20 uA      10.03 uA          ff_hot    1.99
writeread      <= 4 mV       2.151 mV          ff_hot    1.86
area           <= 10000 um2  7817 um2          all       1.28
noise          <= 300 uV     111.3 uV          sf_hot    2.70
crosstalk      >= 60 dB      not predicted
=============  ============  ================  ========  ======

design/aram8.json holds every row at every corner, the time to 1 mV of both
settling rows and the quantities behind them. At tt the load on OUT is
2.62 pF: the 2 pF pin load, 0.48 pF of seven unselected cells, 116 fF of
follower well and 11 fF of mirror drains.

4 Follower choice
-----------------

Both followers that the statement of work allows are evaluated with the
chosen sizes, each with a current source of its own kind. The PMOS follower
in its own well loses 0.66 % of its source current at ss_cold for a 2.4 V
sample, with OUT at 3.106 V, and is kept. The isolated NMOS follower puts OUT
at 0.016 V for a 0.6 V sample at ss_cold, where its current sink has lost
78 % of its current, and is rejected. ``arasize size`` prints both lines.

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
  and the variation is the greater of the two ends. With half-size dummies
  only the difference from one half is left. The same form without dummies
  gives 2.15 to 3.10 mV of variation, which is the no_dummies fault's case.
- The droop takes the leakage tables at the held cell's own level, with VIN
  at the other end of the range, scaled by width. It divides by CS alone,
  because MF's gate capacitance follows ST when the cell is selected.
- C_OUT holds each unselected cell's MF gate capacitance, taken at strong
  inversion, in series with its CS. The follower well is measured on the
  aram_cell layout that the chosen sizes would draw, eight times over, with
  the NWell to substrate junction of the kit's isolation-box diode. The
  mirror drains use the kit's PSP junction parameters. Both junctions are
  averaged over the swing of OUT.
- The falling read is integrated step by step through MF and the select
  switch in series, then follows the exponential of C_OUT / gm.
- The writeread figure is the INL plus the pedestal variation plus the droop
  over the 330 us from the first write to the last read, at the corner's own
  temperature.
- The area is an estimate: eight cells as drawn, a 4 x 4 array of units with
  1.6 um gaps and a 3 um dummy ring, the mirror, and 20 % for routing.

6 Cross-checks
--------------

tests/test_equations.py compares each closed form at one point with a hand
calculation written out in the test, and tests/test_size.py compares the
follower model and the load of an unselected cell with ngspice. The figures
below come from the runs of 2026-12-21.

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
- Unselected cell: tests/cases/unselected_ramp.sp ramps OUT by 1.8 V past one
  unselected cell at tt and integrates the current. It drew 67.2 fF of
  charge per volt, against 70.3 fF from the tables. The bound is 10 %.
- The small-signal gain error at 1.5 V and tt is 0.0087, against 0.0072 from
  the slope of the DC solution between 1.4 V and 1.6 V. The test's bound is
  50 %.

The pedestal, droop and settling predictions are not yet compared with a
simulation of the cell. That comparison is the row arasize:agreement of
signoff/pending.

7 Run time
----------

``arasize size`` took 17 s on the development machine on 2026-12-21, most of
it in the search over MF's lengths and widths.

8 Open points
-------------

- The crosstalk row has no closed form in the tables. The schematic's models
  have no source-drain capacitance (design review, R8), so it is left to the
  bench on the extracted netlist.
- The share of channel charge into ST (0.35 to 0.5) is an assumption for a
  1 ns edge. The refinement step is planned to correct it against the
  pedestal bench.
- The leakage of the 0.3 um dummies and 0.6 um switches is scaled from 1 um
  devices. The junction perimeter that does not scale with width is left
  out, which makes the droop somewhat optimistic for narrow devices.
