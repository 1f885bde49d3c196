Planted faults
==============

A planted fault is a slip that a designer could make, kept as a patch in ``tests/faults/``. Each
``[[fault]]`` entry of ``signoff/trolleylink.toml`` names its patch, the build that remakes what the
patch touches, and the row that must fail. Sign-off applies the patch to a copy of the project and
its build, reruns the row's bench at every corner of the row, and counts the fault as caught when
the row fails at one corner or more. Each circuit fault is aimed at a row of its own at the one corner
where it shows, so that its copy runs one bench once: the pad bleed's fault closes the short window
at ss alone, and the retimer's fault puts the same word errors at every corner. The product never carries a switch for a fault. A copy that
stops in its build or its simulation catches nothing, so every planted copy must still build,
simulate and print the row's figure.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row (bench)
     - Fails at
   * - ``tx_bleed_unconnected``
     - the lower pin of the pad bleed ``R9`` in ``cells/tx_driver.sch`` labelled ``pad`` like its upper
       pin, so the resistor is shorted out
     - ``fault_window_short_slow`` (``model``), ``window_short`` at ss alone
     - ss
   * - ``retimer_align_on_ph0``
     - ``Xalign0`` and ``Xalign1`` in ``cells/rx_retimer.sch`` left on ``ph0_buf`` and ``ph0_inv``, the
       clock pins of the first rank they were copied from
     - ``fault_retimer_words_typical`` (``retimer``), ``review_r1_words`` at tt alone
     - tt
   * - ``calibration_never_fails``
     - ``begin`` and ``end`` left out around the kept-bit branch of ``rtl/offset_calibration.sv``
     - ``logic_failures`` (``logic``)
     - tt (the bench has no corners)

Each fault was run once in a scratch copy of the project: the patch applied with ``patch -p1``,
then ``make netlists channel``, then ``signoff sim signoff/trolleylink.toml BENCH --corner C``. The
clean figures come from the same command on the unpatched tree. Each figure says whether it comes
from the model or the schematic. CPU s is the model bench's own ``cpu_s`` and, for the other benches,
the user time of the ``signoff sim`` command on this machine.

Pad bleed left unconnected
--------------------------

In short mode the receiver is unterminated, and the open pad creeps up for many UI as the driver's
NMOS source followers near their cut-off. The 1.5 kohm bleed ``R9`` from the pad to vss ends that
creep (``doc/attempts/window_short.rst``). If its lower pin carries the wrong label, xschem writes
``R9 pad pad`` and the netlist still simulates. The model bench sees the slip, because it takes the
short trace's pad steps from the transmit deck at the corner. With the bleed gone, a lone one falls short of a run's level again and the short window
closes at ss.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, parameters from schematic runs)
     - tt clean
     - tt planted
     - ss clean
     - ss planted
     - ff clean
     - ff planted
   * - window, short trace (UI), at least 0.35
     - 0.688
     - 0.456
     - 0.616
     - **0.280**
     - 0.712
     - 0.544
   * - eye, short trace (mV)
     - 562.2
     - 480.9
     - 315.8
     - 198.7
     - 661.0
     - 650.3
   * - window, long trace (UI)
     - 0.656
     - 0.632
     - 0.616
     - 0.640
     - 0.696
     - 0.672
   * - training, long and short (word clocks)
     - 901, 901
     - 901, 901
     - 902, 903
     - 903, 903
     - 897, 899
     - 897, 899
   * - bench (CPU s)
     - 374
     - 373
     - 459
     - 477
     - 381
     - 380

The planted windows equal those of the driver before the bleed went in. Note that training still
ends clean on both traces with the bleed gone, because the training runs without noise and the short
eye stays open. Only the window row, which takes the 1 mV rms noise and 1 ps rms jitter into
account, sees the slip. The long window moves the other way by a few hundredths of a UI, since the
bleed also costs the terminated trace a little swing.

No fault is aimed at the training rows. A trim or calibration slip that keeps the training from
ending sets a status bit, and the model bench then exits with an error and prints no training time,
which counts as a crash rather than a catch.

The table comes from the model before it applied the transfer sample by sample and judged each
window at the integrator's output. On the present model the planted copy reads ``window_short`` of
0.224 UI at ss against 0.648 UI clean (``fault_window_short_slow``, the model bench at ss in the
planted copy, 126 CPU s, in the clean-clone CI run of commit df217f2).

Second retimer rank on ph0
--------------------------

The retimer takes slicers 0 and 1 on ph0 and slicers 2 and 3 on ph2, and then moves 0 and 1 onto ph2
in a second rank (``align0``, ``align1``) before the c2b and c2 ranks. Copying the first rank's flops
for the second one and keeping their clock labels leaves ``align0`` and ``align1`` on ph0, so they
change right at the c2b edge of the rank that holds them. The retimer bench judges every rank
against its intended clock and compares the words with the bits sent.

.. list-table::
   :header-rows: 1

   * - Figure (retimer bench, schematic)
     - tt clean
     - tt planted
     - ss clean
     - ss planted
     - ff clean
     - ff planted
   * - bits of the words out of order (``word_errors``), at most 0
     - 0
     - **12**
     - 0
     - **12**
     - 0
     - **12**
   * - flops that captured another value (``capture_errors``)
     - 0
     - 100
     - 0
     - 100
     - 0
     - 100
   * - worst setup or hold (ps)
     - 64.33
     - 0.82
     - 58.6
     - 2.04
     - 68.13
     - 0.68
   * - bench (CPU s)
     - 59
     - 57
     - 72
     - 77
     - 54
     - 49

The fault fails ``review_r1_margin`` and ``review_r1_captures`` as well. The entry names
``review_r1_words``, the row that says the slice delivers wrong words. Sign-off's own fault run
(``signoff run signoff/trolleylink.toml --only faults -j 2``, stopped before its clean pass of every
row had ended) applied this patch, rebuilt the netlists and gave 12 word errors at tt, ss and ff.

Calibration that never reports failure
--------------------------------------

``offset_calibration`` marks a slicer as flipped when a trial magnitude bit is cleared, and a slicer
that never flips ends at magnitude 31 and is flagged as failed. With ``begin`` and ``end`` left out
around that branch, only the clearing stays conditional and ``flipped`` is set on every slicer at the
first magnitude step. The search still sets the same codes, and Verilator's lint passes. The case
where calibration can't succeed (``cal_beyond_trim``, slicer 22 of die A at 100 mV) and the Icarus
bench of the module both expect the flag, and fail.

.. list-table::
   :header-rows: 1

   * - Figure (logic bench, model at tt)
     - Clean
     - Planted
   * - ``failures``, at most 0
     - 0
     - **8**
   * - ``offset_calibration`` in Icarus (checks passed)
     - 9 of 9
     - 4 of 9
   * - ``cal_beyond_trim`` on the model (checks passed)
     - 4 of 4
     - 1 of 4
   * - ``long`` and ``short`` on the model (checks passed)
     - 10 of 10, 11 of 11
     - 10 of 10, 11 of 11
   * - worst training, long and short (word clocks)
     - 916, 917
     - 916, 917
   * - bench (CPU s)
     - 691
     - 685

In ``cal_beyond_trim`` die A neither sets status bit 3 nor flags slicer 22. That slicer ends at
full trim (``011111``) with 24.60 mV left against a 4.35 mV step, and since it is no longer flagged
it fails the check that every other slicer lies within a step of balance. Both runs characterised
tt afresh, so each paid the characterisation.

Cost in CI
----------

A fault reruns its row's bench at each corner of the row, and every bench runs its own
characterisation. The logic fault's copy rebuilds only the slice bench (``make verilator-slice``),
the one Verilator top that the logic bench runs, in about 110 s of wall time.

In the clean-clone CI run of ``make test`` (39.8 minutes wall, 200.7 CPU minutes in all), sign-off
caught all three: ``window_short`` fell to 0.288 UI at ss in the planted copy (0.456 at tt and 0.552
at ff, the model on parameters from schematic runs), ``review_r1_words`` read 12 errors at every
corner (schematic), and the logic bench reported 8 failures. The three model runs of
``tx_bleed_unconnected`` took 335, 346 and 353 CPU s, the logic run of ``calibration_never_fails``
439 CPU s after its build, and the three retimer runs about a minute each. The fault stage took 691 s
of wall time.
