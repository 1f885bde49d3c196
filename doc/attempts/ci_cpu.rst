CPU time of CI
==============

The plan allows about 150 CPU minutes for the whole of ``.ci/run`` and at most 180, so that a
machine with 2 cores finishes inside CI's 120 minutes. CI runs every bench at every corner under
``signoff run`` on this 8-core machine, and then reruns the bench of each planted fault in a patched
copy. The figure below is what ``.ci/run`` prints at its end: the user and system time of every
process it waited for.

Most of the time goes to transistor runs that the specification asks for. Six lane runs (both traces
at three corners) compare at least 127 PRBS7 bits each, and each of them first characterises the
model at its corner and trains the link on it, because benches share no results. The model bench,
the logic bench and the planted model fault characterise again. The delay and offset benches run
their whole sweeps at every corner.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 8 52 18 22

   * - Attempt
     - Change
     - CI (CPU minutes)
     - Outcome
   * - 1
     - Lane deck run once instead of twice (its ``.meas`` lines had repeated the transient), slicer
       bias preset so that the lane settles in 2.2 ns instead of 5.5 ns, KLU, fewer codes and one
       settle in the block benches
     - 266 before, 142.6 after, with ``lane_long`` only and no planted fault
     - met then; the short lane, the pad check and the three faults came after it
   * - 2
     - The offset bench's phases as breakpoint-free B sources (13 % less) and the delay bench on KLU
       saving only its probes (7 % less). In the same change the benches stopped sharing decks, so
       every bench now pays its own characterisation, and ``make verilator`` builds the Verilator tops
       once before any bench runs
     - 246.3, with both lanes, the pad check and three faults
     - missed
   * - 3
     - Stand-ins for the blocks that only load the clock path in the characterisation's transmit
       decks; the delay bench's sweep with gates for the divider and a settled start at tt; B sources
       in the serialiser and retimer benches; cheaper decks in the pytest run; Newton's tolerances at
       1 mV and 1 nA in the delay, lane, characterisation and offset decks; the planted logic fault
       rebuilding only the slice bench
     - 200.7, 39.8 minutes wall on 8 cores
     - missed by 20.7

Each cut of attempt 3 was run side by side with the bench as it was, on this machine, and kept only
where the figures stayed within their noise. ``doc/failures.rst`` has the stand-ins, the delay
bench's cuts and the block benches' cuts with their figures. Newton's tolerances were checked against
runs at the defaults at tt. The lane (long trace, delay code 39, trims 0, 33, 16 and 3, no mismatch)
kept 0 errors in 128 bits, 0.2792 pJ/bit and its latency within 0.001 UI, with the worst eye at
100.19 mV against 99.92 mV. Every characterised parameter stayed within 0.07 % of its value, and the
offset bench's residual read 4.529 mV against 4.527 mV and its trim range 59.354 mV against
59.351 mV.

.. list-table::
   :header-rows: 1

   * - Run (CPU s a corner, tt, ss, ff)
     - Before
     - After, side by side
   * - characterisation
     - 300.0, 273.7, 247.7
     - 278.5, 237.3, 219.4 with the stand-ins; at tt 225.4 with the tolerances against 250.4
   * - ``delay``
     - 775, 661, 716
     - 484, 542, 549
   * - ``tx_serialiser``
     - 67.5, 69.1, 76.5
     - 59.7, 62.4, 69.0
   * - ``retimer``
     - 61.7, 90.8, 83.5
     - 49.8, 72.3, 51.3
   * - ``offset`` at tt
     - 269
     - 254
   * - ``lane_long`` transistor run at tt
     - 530
     - 491
   * - pytest of ``tests`` and ``benches`` (wall s)
     - 156.6
     - 111.9

In the clean-clone CI runs before and after attempt 3 (CPU s over every run of the bench, all corners
and crossings; where a bench prints no CPU time, its wall time under ``signoff run``):

.. list-table::
   :header-rows: 1

   * - Bench (runs)
     - Attempt 2
     - Attempt 3
   * - ``lane_long`` (3)
     - 2798
     - 2283
   * - ``lane_short`` (3)
     - 2715
     - 2223
   * - ``delay`` (3)
     - 2198
     - 1649
   * - ``model`` (3)
     - 1152
     - 947
   * - ``offset`` (3)
     - 1205
     - 860
   * - ``logic`` (1)
     - 553
     - 482
   * - ``rx_integrator`` (5)
     - 786
     - 780
   * - ``tx_serialiser`` (4)
     - 372
     - 336
   * - ``retimer`` (3)
     - 270
     - 204
   * - ``pad_short`` (4)
     - 215
     - 160
   * - planted faults (wall s of the stage)
     - 794
     - 691
   * - whole CI (CPU minutes)
     - 246.3
     - 200.7

A second clean-clone run, after a change that left the text of every deck the same, took 38.3
minutes wall and 196.6 CPU minutes and gave every figure of the first to the last digit, so the
machine's load moves the total by a few CPU minutes from run to run.

The benches add up to 165 CPU minutes. The three planted faults take about 29 more (three model
runs of 335 to 353 CPU s, one logic run of 439 CPU s and its slice build, three retimer runs), and
the tests, the netlists and the Verilator builds about 6.

What was tried and left out
---------------------------

- Gates in place of the whole data side in the long transmit deck moved the long pad's step tables
  by 0.7 % and the long window at tt from 0.656 to 0.696 UI, because the pad needs the real slicers
  switching on it.
- Breakpoint-free phases read the slicers deck's transfer 4.6 to 7.9 mV off and the integrator
  bench's gain 3.7 % low at ff, and saved nothing in the pad bench.
- Coarser steps in the lane moved the integrator outputs by 9 mV (3 ps) or opened the eye by 14 %
  (5 ps with ``trtol=20``), and the delay bench at 3 ps read every delay 3 ps long.
- The model's Verilator code at -O2 ran the model bench in 84 CPU s against 88, and took 25 CPU s
  longer to compile.
- Newton's tolerances at 1 mV and 1 nA in the integrator bench saved nothing that stood out of the
  machine's noise (114 to 129 CPU s against 121 to 131).

What is left
------------

The characterisation runs thirteen times in CI (the model bench, both lanes and the planted model
fault at each corner, and the logic bench once) at 203 to 263 CPU s each, about 50 CPU minutes, and
the six transistor lane runs take about 500 CPU s each, another 50. Neither can shrink much within
its accuracy: the slicers deck needs its 3 ps step for 16.7 ns, the long transmit deck needs the real
slicers on its pad, and the lane keeps its 2 ps step and its 2.2 ns settle.

The next cut in view is a lane that characterises only the trace it trains on, which needs the
model to read a parameter file of one mode. It would save about a third of the characterisation
in each of the six lane runs, about 8 CPU minutes, and so would not reach 180 on its own. The row
stays open in ``signoff/pending`` (``ci_cpu``) with this run's 200.7 CPU minutes.

Later run
---------

The clean-clone CI run after the offset bench went to both modes and the circuit faults were aimed
at one corner each took 17.8 minutes wall on 8 cores and 93.8 CPU minutes, with every bench's figure
the same as in the run before it on the same commit's decks. One change cuts work: each circuit
fault now reruns its bench at one corner instead of three (the fault stage took 215 s wall, against
691 s). The offset bench does more work, two modes at 282 to 327 CPU s a corner against 258 to 306
for one mode before, and the characterisation about 5 % more (``model/README.md``).

Most of the drop is in what each run costs on the machine rather than in the decks. The lane decks
hardly changed, yet ``lane_long`` printed 363, 330 and 393 CPU s at tt, ss and ff against 763, 729 and
791 s in the earlier clean-clone run, and a ``lane_long`` run at tt on the landed decks, alone on the
machine before this work began, took 478 CPU s. CPU time per run grows when every core is busy, so
the figure is a measure of this machine at the time of the run. The entry ``ci_cpu`` leaves
``signoff/pending`` on this run, which is under the plan's 150 CPU minutes.


The clean-clone CI run of commit df217f2 took 19.7 minutes wall and 88.8 CPU minutes. It adds a
seventh lane run (the short lane at ss and -20 C, 286 CPU s) and the delay bench's second mode, which
took 323 CPU s at ss against 275 s for the one-mode bench when the two ran side by side on one load.
The sampled model and the short transfer's wider held levels cost about 4 % more in the slicers deck
and about 6 % more instructions in training. The whole run still came in 5 CPU minutes under the
run before it, because the CPU time of each run follows the machine's load, which moved the total
more than the added decks did.

Run of commit 039600e
---------------------

The clean-clone CI run of commit 039600e, on the sign-magnitude trim, took 50.4 minutes wall on 8
cores and 262.1 CPU minutes. That is over the plan's 150 CPU minutes and over its 180 as well. The run of commit df217f2 took 19.7 minutes wall and 88.8 CPU minutes.

Each bench's CPU s by corner, as the bench printed them (for ``rx_integrator``, ``tx_serialiser`` and
``retimer``, which print none, the wall time of each run under ``signoff run`` from the times of its
log files):

.. list-table::
   :header-rows: 1

   * - Bench (runs)
     - tt
     - ss
     - ff
     - Crossings
     - All runs
     - All runs, df217f2
   * - ``offset`` (3)
     - 1683
     - 1494
     - 1594
     -
     - 4771
     - 756
   * - ``lane_short`` (4)
     - 777
     - 727
     - 813
     - 652 at ss and -20 C
     - 2969
     - 1238
   * - ``lane_long`` (3)
     - 780
     - 747
     - 831
     -
     - 2358
     - 1007
   * - ``delay`` (3)
     - 446
     - 510
     - 520
     -
     - 1476
     - 660
   * - ``model`` (3)
     - 368
     - 338
     - 369
     -
     - 1075
     - 410
   * - ``logic`` (1)
     - 450
     -
     -
     -
     - 450
     - 193
   * - ``pad_short`` (4)
     - 52.6
     - 49.9
     - 50.9
     - 48.1 at ss and -20 C
     - 201
     - about 68
   * - ``rx_integrator`` (5, wall s)
     - 207
     - 207
     - 199
     - 187 at ss and -20 C, 179 at ff, 110 C and 0.665 V
     - 978
     -
   * - ``tx_serialiser`` (4, wall s)
     - 66
     - 56
     - 59
     - 55 at ss and -20 C
     - 235
     -
   * - ``retimer`` (3, wall s)
     - 64
     - 59
     - 55
     -
     - 178
     -
   * - planted faults (wall s of the stage)
     -
     -
     -
     -
     - 463
     - 203

The offset bench takes 79.5 of the 262.1 CPU minutes. It went from 241 to 264 CPU s a corner in the
run of commit df217f2 to 1494 to 1683 s here, because each mode does much more work on the new trim.
It runs 17 cases (the 16 seeds and ``side_gap``), and each case's calibration takes 12 windows where it
took 6, as the logic now drops one window after each code change. After its trials every case
searches its thresholds at codes 0 and 32 (8 windows more), and each range search takes a fifth read.

The lanes rose to 652 to 831 CPU s a run, against 286 to 355 s in the run of commit df217f2. On this
machine, alone, ``lane_long`` at ss took 635 CPU s on the trim with a sign unit (commit 4eabee1) and
650 s on the sign-magnitude trim (commit 9325bf4), so most of the lanes' rise is the machine, not the
decks. The delay, model and logic benches also took 2.2 to 2.6 times their CPU s of the run of commit
df217f2.
