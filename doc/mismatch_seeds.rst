Mismatch seeds
==============

The lane runs with one named mismatch seed, so that calibration has work to do. This page records how
the model trains on the sixteen seeds of the offset bench (``offset00`` to ``offset15`` in
``trolleylink/mismatch.py``, 10 mV sigma on one device of every matched pair of the integrator and the
StrongARM) at the slow corner, on both traces, and how the transistor lane runs on two of them.

How the run is made
-------------------

``make seeds`` runs ``benches/model/seeds.py --corner ss --jobs 3``. For each seed it characterises the
corner with that seed (``benches/model/characterise.py``), then trains the link on the model on the long
and the short trace with the logic (the training bench of the model bench), three seeds at a time,
each with one ngspice. It keeps each die's status word, the delay code and four trims of die 1 bit 4
(the bit that the lane takes) and the training time in word clocks, which is given only when both dies
end with every status bit clean. Then it runs the transistor lane (``benches/lane/lane.py --trace T
--corner ss --mismatch-seed S``), which characterises and trains again and runs the lane on the codes
that the logic chose. The long trace takes the seed whose slicers have the largest untrimmed offset
among those that trained clean on it, and the short trace the largest of the others. The untrimmed
offset is the pad voltage at which a slicer's transfer reaches its StrongARM's threshold at trim code
0, negated. The summary goes to ``build/runs/seeds/summary.txt``, with each seed's record and the
lanes' figures as JSON beside it.

The run below is the target's command on a clean export of commit ``3ced304``, with netlists, channels
and the model's Verilator build made there (``make netlists channel`` and ``benches/model/sv.py
model_benches``), in ``/work/runs/model/seeds``. All figures are from schematic runs and from the model
on their parameters. It took 21 minutes on three cores and 51 CPU minutes: 38 for the sixteen
characterisations and trainings (131 to 157 CPU s a seed) and 6.5 for each lane.

The seeds on the model
----------------------

Every seed trained clean on both traces: both dies ended with a clean status, and no slicer was
flagged beyond trim. The delay code of the short trace lands on two codes a UI apart (20 or 21, and
93), because deskew picks between two error-free runs of nearly equal width there.

.. list-table:: Training at ss, die 1 bit 4 (untrimmed offset: worst slicer, mV at the pad; tie: worst
   tied-to-driven difference, mV at the integrator output)
   :header-rows: 1

   * - Seed
     - Untrimmed offset long, short
     - Tie long, short
     - Long: word clocks, delay, trims
     - Short: word clocks, delay, trims
   * - offset00
     - 16.5, 16.8
     - 0.31, 0.15
     - 903, 53, 39 7 33 32
     - 903, 93, 39 7 33 32
   * - offset01
     - 15.5, 15.4
     - 0.35, 0.16
     - 903, 53, 8 3 35 35
     - 903, 93, 8 3 35 35
   * - offset02
     - 16.1, 16.0
     - 0.23, 0.16
     - 902, 53, 8 2 1 33
     - 902, 21, 8 2 1 34
   * - offset03
     - 15.4, 15.7
     - 0.14, 0.05
     - 903, 53, 35 38 5 37
     - 902, 21, 35 38 5 37
   * - offset04
     - 18.9, 18.9
     - 0.57, 0.25
     - 903, 53, 36 9 39 5
     - 903, 93, 36 9 39 5
   * - offset05
     - 18.9, 19.0
     - 0.20, 0.12
     - 903, 53, 40 3 36 3
     - 902, 21, 40 3 36 3
   * - offset06
     - 12.0, 12.4
     - 0.32, 0.12
     - 902, 53, 36 3 6 1
     - 903, 93, 36 2 6 1
   * - offset07
     - 20.8, 21.0
     - 0.19, 0.04
     - 902, 52, 33 36 4 41
     - 902, 21, 33 37 4 41
   * - offset08
     - 27.6, 27.9
     - 0.36, 0.19
     - 903, 53, 7 43 40 38
     - 902, 21, 7 43 41 38
   * - offset09
     - 19.8, 20.0
     - 0.11, 0.07
     - 902, 53, 33 36 0 40
     - 902, 20, 33 36 0 40
   * - offset10
     - 6.6, 6.5
     - 0.24, 0.16
     - 902, 53, 32 3 0 33
     - 903, 93, 33 3 0 33
   * - offset11
     - 15.2, 15.5
     - 0.09, 0.06
     - 902, 52, 32 34 0 38
     - 902, 20, 32 35 0 38
   * - offset12
     - 16.7, 16.9
     - 0.29, 0.21
     - 902, 53, 2 4 33 39
     - 902, 21, 2 4 34 39
   * - offset13
     - 31.0, 31.2
     - 0.24, 0.08
     - 902, 51, 41 39 0 46
     - 902, 20, 41 39 0 47
   * - offset14
     - 15.3, 15.4
     - 0.17, 0.06
     - 902, 53, 33 32 2 38
     - 902, 21, 33 32 2 38
   * - offset15
     - 24.3, 24.2
     - 0.30, 0.13
     - 903, 51, 12 34 0 33
     - 902, 20, 12 34 0 33

The trims are logical codes: bit 5 is the side and bits 4:0 the magnitude. The largest magnitude that
any seed needed is 15 (``offset13``, slicer 3, code 47 on the short trace), half of the trim's
range. The training time stayed between 902 and 903 word clocks against the specification's 2000.

The transistor lanes
--------------------

``offset13`` ran on the long trace and ``offset08`` on the short one. Both lanes trained on the model
to the codes in the table above and carried a whole PRBS7 period through the transistor lane with no
error. The residual is each slicer's window-end eye centre against its own StrongARM threshold,
referred to the pad through its transfer and trim, the worst slicer shown.

.. list-table:: Transistor lanes at ss (schematic, 136 bits compared, 127 PRBS7 positions)
   :header-rows: 1

   * - Figure
     - long, ``offset13``
     - short, ``offset08``
   * - delay code, trims
     - 51; 41 39 0 46
     - 21; 7 43 41 38
   * - errors
     - 0
     - 0
   * - eye, worst slicer (mV)
     - 122.8 (slicer 3)
     - 195.5 (slicer 2)
   * - half-eyes of ones and zeros (mV)
     - 61.4, 81.6
     - 97.7, 103.8
   * - residual at the pad, worst slicer (mV)
     - 6.10 (slicer 3)
     - 3.92 (slicer 3)
   * - model's residual, worst slicer (mV)
     - 4.04 (slicer 1)
     - 7.51 (slicer 0)
   * - model's eye (mV) and its error against the transistors
     - 186.3, 51.8 %
     - 261.1, 33.6 %
   * - window offset after the pad crossing, transistors and model (ps)
     - 15.5, 14.9
     - 20.0, 18.9
   * - energy (pJ/bit), latency (UI)
     - 0.231, 1.85
     - 0.181, 1.90
   * - CPU s (characterisation, training, whole bench)
     - 111, 17, 388
     - 114, 19, 389

Both residuals stay within the 8 mV of the specification, but the model is far from the transistors
here. On the long lane its eye is 24 to 28 % above the transistors' on slicers 0 to 2 and 52 % above
on slicer 3, which runs at trim magnitude 14. On the short lane it is 24 to 44 % above on every
slicer, and the model's residuals reach 7.5 mV where the transistors read at most 3.9 mV. The model's
agreement on these seeds at ss is open.
