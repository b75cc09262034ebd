.. ==============================================================================
.. benches.rst   ARAM8 schematic, its benches and faults
.. ==============================================================================

ARAM8 benches on the schematic
==============================

1 Block
-------

xschem/aram8.sch holds the eight sample cells X0 to X7, the capacitor array
XA (aram_array) with two aram_capunit instances from each ST[k] to VSS, and the
follower's bias mirror as the reference MBR and five output units MBO1 to
MBO5. Every device is its own instance, and no instance of a project cell
carries m=.
The pins below are those of xschem/aram8.sym, in the order of the netlist's
.subckt line.

========  =========  ===============================================
pin       direction  function
========  =========  ===============================================
VIN       in         write line of the eight cells
OUT       out        follower output, 2 pF outside the block
WR[7:0]   in         write strobe of each cell
SEL[7:0]  in         read select of each cell
IBIAS     in         2 uA sunk from the pin, mirrored 1:5 onto OUT
VDD       supply     3.3 V
VSS       supply     ground and substrate
========  =========  ===============================================

``arasize netlist`` writes the sizes of design/aram8.json into aram_cell.sch,
aram_capunit.sch and aram8.sch, and the bias current, the 2 pF load and the
follower wells into every deck in benches/. It netlists the three schematics
with xschem in batch into build/netlist/ and checks each netlist: the devices
and their sizes, the eight cells on their own WR, SEL and ST nets, XA on
ST[7] to ST[0] and VSS with two units on every ST, and the mirror on IBIAS and
OUT.

2 Benches
---------

Every bench instantiates aram8, drives every control pin with 1 ns edges and
the timing of the architecture's section 1.4, and reads OUT only. OUT carries
CL (2 pF) and CWELL (126.7 fF), the n-well of the eight followers from
arasize's estimate of the drawn well at the corner where it is largest
(ff_hot). While the operating point is found every WR is high, so every cell
starts written with VIN's first level and no storage node floats. The
decks sample OUT and print the samples, and ``python3 -m arasize.measure``
turns them into the figures for signoff, where a deck needs it.

The table below gives each bench, its figures and the time of one run at tt
(droop at 85 C) with ``arasize sim`` on one core of the development machine
on 2026-12-22.

=========  =================================================  =====================  ========
bench      what it does                                       figures                run (s)
=========  =================================================  =====================  ========
readback   writes cell 0 and cell 7 with nine levels from     inl_mv, gain           19.8
           0.6 V to 2.4 V, a 5 us cycle per level, and reads
           each 1 us after its select
pedestal   reads cell 0 while it tracks VIN, just before WR   variation_mv,          9.9
           falls, and 1 us after its next select, at nine     pedestal_06_mv,
           levels                                             pedestal_24_mv
droop      cell 0 written with 0.6 V and held 1 ms under      droop_mv               4.6
           2.4 V on VIN, then cell 7 with 2.4 V under 0.6 V,
           each selected throughout, 0.5 us step limit
settle     reads a 0.6 V cell, a 2.4 V cell and the 0.6 V     rise_mv, fall_mv,      6.9
           cell again, 3 us each, and takes OUT 2.95 us       rise_us, fall_us
           after the select as settled
supply     mean VDD current over two read slots               follower_ua            2.9
mismatch   cell 0 and cell 7 written at 1.5 V and read,       offset_mv (signed)     3.9
           one run a sample
writeread  the background pattern, then the alternating       error_mv               142.8
           pattern, each written once and read in sixteen
           rounds of all eight cells, 20 ns print step
crosstalk  cell 0 read while VIN carries a 1 MHz sine from    isolation_db           14.9
           0.6 V to 2.4 V for twelve periods
noise      .noise of ST in track mode and of OUT in read      sampled_uv             1.1
           mode from 1 kHz to 100 GHz, and ST's capacitance
           from a 100 kHz current
=========  =================================================  =====================  ========

The offset is printed with its sign, because the row's figure is the sigma
over the 40 samples and the sigma of a magnitude would read about 40 % low.
The droop step limit of 0.5 us gives the same figures to 0.01 mV as 0.1 us at
ff_hot (3.62 and 0.27 mV), and the run takes 4.6 s against 20.7 s.

The writeread bench holds every read against the line through the mean of
the four 0.6 V reads and the mean of the four 2.4 V reads in the first round
of the alternating pattern, and prints the worst magnitude and where it lies.
During the reads VIN steps between 0.6 V and 2.4 V from one round to the
next, as a new pixel value would, so every held sample sees VIN 1.8 V away
from where it stood in the calibration round. In three ``arasize sim`` runs
at ff_hot on 2026-12-22, side by side on separate cores, the print step of
20 ns moved no read by more than 0.019 mV against 5 ns, and the run took
162 s against 267 s (50 ns: 0.023 mV and 139 s).

The crosstalk bench writes OUT less its level at the start of the sine, so that
the printed digits resolve the coupled term. ``arasize.measure`` resamples the
last ten whole periods at 200 points a period and fits a level, a linear drift
and the first three harmonics. The fit of the drift is needed because the
held sample droops during the run, and the harmonics are fitted with it
because a drift term is not orthogonal to them.

The noise bench holds every storage node at 1.5 V through a noiseless 1 GH
choke, so that the held nodes have an operating point, and the choke is an
open circuit above a few hertz. The track-mode noise is taken on ST with WR
and SEL high, the read-mode noise at OUT with WR low, both from 1 kHz (the
rate of a 1 ms hold), and the two add in power.

3 Results
---------

The schematic benches were run at the refined sizes of
design/aram8.refined.json, with five mirror output units and CWELL at
126.7 fF, by ``signoff sim signoff/aram8.toml BENCH --schematic`` at commit
7c7ea0b on 2026-12-23, the droop bench with ``--at temp=85`` and the
mismatch bench with ``--samples 40``. The whole ``signoff run`` judges the
extracted block, whose figures *ARAM8 layouts*, section 4.5, gives. The table
below gives each row's worst figure on the schematic beside the prediction of
``arasize refine`` from design/aram8.refined.json at the same corner
(crosstalk and noise are stretch rows).

============  =========  ================  =========  ==============================
row           limit      schematic         corner     arasize refine
============  =========  ================  =========  ==============================
inl           4 mV       0.804 mV          ss_cold    0.613 mV at ss_cold
gain          0.95-1.01  0.99781           tt         0.9976 at tt
pedestal      3 mV       0.68 mV           fs_cold    0.608 mV at fs_cold
droop         5 mV       3.94 mV           ff_hot     4.047 mV at ff_hot
offset        2 mV       1.642 mV (sigma)  tt         1.332 mV at tt
settle_rise   1 mV       0.0014 mV         ff_hot     0.666 us to 1 mV at ff_hot
settle_fall   1 mV       0.0058 mV         ff_hot     0.223 us to 1 mV at ff_hot
current       20 uA      12.09 uA          ff_hot     12.09 uA at ff_hot
writeread     4 mV       0.504 mV          ff_hot     2.235 mV at ff_hot
crosstalk     60 dB      144.6 dB          ff_hot     no closed form
noise         300 uV     145.7 uV          sf_hot     110.5 uV at sf_hot
============  =========  ================  =========  ==============================

The read current is 12.03 to 12.10 uA over the five corners. The reference
branch carries the 2 uA of IBIAS, so the five output units carry the other
10 uA. The offset is the sigma of one draw of 40 samples, which scatters by
about 11 % from draw to draw, while ``arasize refine`` takes its figure from
400 follower pairs.

The write-and-read error is 0.087 mV at tt, 0.253 mV at ss_cold and
0.504 mV at ff_hot. At tt and ss_cold the worst read is a 1.0 V background
read, off the line by the follower's INL at 1.0 V. At ff_hot it is the last
0.6 V background read, which has drooped upwards for 150 us after its first
read. The prediction of ``arasize refine`` adds the INL, pedestal and droop
budgets and so lies about four times above the bench. The crosstalk row reads
144.6 to 158.2 dB on the schematic because the models carry no source-drain
capacitance from VIN to ST, and its figure that counts comes from the
extracted block.

The settling residue at 1 us lies too close to zero to compare with a closed
form, so the time to 1 mV is compared instead. The rise takes 0.714 us at
ff_hot and 0.712 us at sf_hot on the schematic, 7 % longer than predicted and
a margin of 1.40 on the 1 us read. The fall takes 0.220 us at ff_hot and
0.221 us at sf_hot. The signed pedestal is -0.27 to -0.81 mV at 0.6 V and
-0.13 to -0.46 mV at 2.4 V.

4 Faults
--------

Each fault below is a patch in tests/faults against the schematic sources,
netlisted again with ``make netlist`` and judged on the schematic item of
its row, as it was before the block was drawn. The patches now reach the
layout too, and signoff judges each on its extraction of the patched block,
as *ARAM8 layouts*, section 4.6, gives. cap_halved halves the storage unit in the refined sizes file
instead, keeping two units a cell, so the capacitor array follows it too
(*ARAM8 capacitor array*); the figures below were taken with the earlier
patch, which removed the second unit of every cell from the schematic, and
the present one gave 7.39 mV at ff_hot in the signoff run of 2026-12-22.
The figures are those of the ``signoff run`` of ``.ci/run`` on 2026-12-22 at
the closed-form sizes of design/aram8.json, with four mirror output units and
CWELL at 113.7 fF, whose faults check took 314 s with the layout fault
width_drawn of *ARAM8 cell layouts*.

===================  ===========  ==============================  ======================
fault                row          figure with the fault           result
===================  ===========  ==============================  ======================
cap_halved           droop        7.06 mV at ff_hot (0.99 to      caught at ff_hot
                                  7.06 mV)
no_dummies           pedestal     3.04 to 3.99 mV                 caught at all corners
body_to_ground       inl          3.29 to 6.54 mV                 caught at 4 of 5
                                                                  corners
body_to_ground_gain  gain         0.0023 to 0.0043                caught at all corners
body_to_vdd          inl          14.7 to 15.6 mV                 caught at all corners
===================  ===========  ==============================  ======================

With the follower well on VSS the nine reads lie almost flat on the clamp,
so the endpoint fit leaves little INL: 3.29 mV at sf_hot and 4.14 mV at
ff_hot, under or just over the limit. The gain row catches the same fault at
every corner. Without dummies the pedestal at 0.6 V is -2.60 to -3.56 mV and
at 2.4 V +0.44 to +0.72 mV (``arasize sim`` of the pedestal bench on the
patched netlist). The closed form of the sizer gives 1.75 to 2.53 mV of
variation without dummies, 40 % under the bench, which is listed under
arasize:agreement in signoff/pending.

5 Edge rate of the pedestal
---------------------------

``make study-edges`` runs the pedestal bench with 1 ns and 10 ns edges on every
control pin at the five corners (2026-12-22, 95 s). The in-cell inverters
sharpen the switch gates, yet the slower pin edge still lowers the variation,
because more of the channel charge returns to VIN.

========  ===================  ===================
corner    1 ns edges (mV)      10 ns edges (mV)
========  ===================  ===================
tt        0.46                 0.14
ss_cold   0.44                 0.15
ff_hot    0.50                 0.18
fs_cold   0.44                 0.17
sf_hot    0.42                 0.12
========  ===================  ===================

The signed pedestal at 0.6 V moves from -0.47 to -0.77 mV with 1 ns edges to
-0.31 to -0.39 mV with 10 ns edges.

6 Noise against kT/C
--------------------

The noise bench of commit af19cd4 at tt gives 94.1 uV of track-mode noise on
ST, 81.3 uV of read-mode noise at OUT and 124.3 uV sampled. The table below
compares them with kT/C at 27 C. The capacitance on ST that the bench reads
with a 100 kHz current is 0.508 pF, 12 % under the 0.5744 pF of ``arasize
size``, because the follower bootstraps most of its own gate capacitance.

========================  ==========  ===========  =========  =====
noise                     bench (uV)  capacitance  kT/C (uV)  ratio
========================  ==========  ===========  =========  =====
ST, track mode            94.1        0.508 pF     90.3       1.04
ST, against arasize size  94.1        0.5744 pF    84.9       1.11
OUT, read mode            81.3        2 pF         45.5       1.79
sampled                   124.3       both         96.4       1.29
========================  ==========  ===========  =========  =====

The storage node's noise lies within 4 % of kT/C of the capacitance that the
bench reads. For the follower the closed form takes kT/C of the 2 pF load
alone, while the noise analysis at OUT sums the channel noise of the
follower, the select switch and the mirror. The closed form therefore lies
22 to 23 % under the bench at every corner (85.7 to 109.1 uV against 111.2
to 140.2 uV), and both lie under the 300 uV row. tests/test_measure.py holds
the two ST ratios of the committed tt run.

