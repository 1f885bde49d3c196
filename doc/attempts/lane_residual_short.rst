Short trace: each slicer's residual in the lane
===============================================

The lane prints, for each slicer, the centre of its window-end eye against its own StrongARM
threshold, referred to the pad through that slicer's measured transfer with its trim's ratio and
shift (``residual_mv``, the worst slicer). The project rows ``review_m6_residual_long`` and
``review_m6_residual_short`` hold it at 8 mV at every corner. In the clean-clone CI run before the
sampled model the long trace read 3.91, 3.04 and 2.51 mV at tt, ss and ff, and the short trace
10.15, 4.94 and 20.57 mV (benches ``lane_long`` and ``lane_short``, schematic), so the short row
missed at tt and ff. Attempt 5 below gives the present figures.

How the figure is made, and why it fails on the short trace
-----------------------------------------------------------

The eye centre at the integrator output is the middle of the lowest one and the highest zero. Each
edge is referred to the pad by inverting the slicer's transfer, which the characterisation measures
with held pad levels from -150 to +150 mV. On the long trace the eye edges lie near +-50 mV at the
pad, where the transfer still has most of its slope, and the figure is stable. On the short trace
the pad swings about 220 mV each side of vref, and the window averages of the weakest bits still lie
near +-110 mV, where the transfer is nearly flat (0.3 to 0.8 V/V against 3.7 V/V at zero input). A
few millivolts of difference between a held level and a window that holds an edge then move the
referred edge by tens of millivolts, and at ff the edges lie beyond the measured table altogether.

Two checks on the tt run of the first attempt show this. The window-averaged pad eye of slicer 2,
read from the lane's own pad waveform over each of its windows, is centred 0.8 mV above vref, so
the slicer sees a centred eye at its input. The model, whose window-end values are its transfer
applied to exactly those window averages, reads 9 to 11 mV on every slicer, the untrimmed one too.

Attempts
--------

Every figure is from ``benches/lane/lane.py --trace short --corner tt`` (schematic), with the codes
that the logic trained on the model at the same corner and the lane's mismatch seed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Trim
     - Worst residual at tt (mV)
     - Other effects
   * - 1
     - as landed: every unit steers a source to one drain and a sink to the other
     - 14.3 (slicer 2, code 16)
     - model eye 32.6 % above the transistors'
   * - 2
     - every sink on both drains at every code, sources alone steer, at twice their fins
     - 6.3 (slicer 2, code 21)
     - trim range 45.3 mV at ff in short mode, under the 50 mV row
   * - 3
     - as attempt 2, with the trim lines at 1.33 times their current
     - 11.5 (slicer 2, code 16)
     - model eye 0.7 % from the transistors'
   * - 4
     - as attempt 3 with the trim lines' copies of the tail passed through a device like the pair's
       at vref, at 25 and 50 tail fins
     - 19.4 (slicer 2, code 14); 6.3 at ss, none at ff
     - the offset bench left one slicer at code 0 with 8.28 mV at tt

Attempts 2 to 4 were measured first in a replay of the first attempt's run: ``rx_slicers`` alone,
driven by the lane's recorded pad, vref and phases, which reproduced the lane's window-end values
within 1 mV in 35 CPU s. There the sink on the drain that carries the data's current pulls
harder than the one on the other drain, so at code 16 the trim moved a one by -101 mV and a zero by
-58 to -106 mV. With every sink on both drains the spread fell to -66 and -47 to -71 mV. Holding the
trim bias lines at ideal DC levels made the figure worse (19.1 mV), which rules out their ripple.

The figure moved by 14 mV either way with the trim, while the slicers' trims hardly changed and the
untrimmed slicer 0 read -1.3 to 7.5 mV. The trim design went back to the first attempt's units,
with each trim line's copy of the tail passed through a device like the pair's at vref, because that
is what keeps the offset bench's residual, range and steps within their rows in both modes. The row
stays open with the landed design's figures above until the characterisation holds levels to
+-250 mV and the model integrates the transfer over the aperture sample by sample, which the short
mode's model needs as well.

Attempt 5: the transfer held to +-250 mV and the sampled model
---------------------------------------------------------------

The characterisation now holds the short mode's pad at -250 and +250 mV as well, so every window-end
level of the lane lies within the measured transfer, and the model applies each slicer's transfer to
the pad sample by sample over the aperture (``model/README.md``). The forwarded clock's line is also
terminated in both modes. With the landed trim, in the clean-clone CI run (``lane_short``,
schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst residual, transistors (mV)
     - The same in the model (mV)
     - Half-eyes of slicer 2, ones and zeros (mV)
   * - tt
     - 4.48 (slicer 2)
     - 12.55
     - 178.8, 308.3
   * - ss
     - 4.15 (slicer 1)
     - 6.62
     - 96.0, 133.7
   * - ff
     - 14.74 (slicer 2)
     - 14.04
     - 177.6, 396.7

At tt and ss the row is met. At ff the transistors' four slicers read -8.07, -3.21, -14.74 and
-2.13 mV, all below their thresholds, the untrimmed slicer 0 among them, while the model reads
+12.23, +14.04, -7.19 and +8.74 mV. So the model's worst figure lies near the transistors' only in
size. The eye's centre is the middle of the lowest one and the highest zero, and at ff the short
pad's lone ones arrive much weaker than its lone zeros (slicer 2's half-eyes 177.6 and 396.7 mV). A
shift of the same sign on every slicer points to that asymmetry of the pad rather than to any one
slicer's offset or trim, but the runs have not separated the two. At ss and -20 C, outside the row's
corners, the worst slicer reads 18.9 mV in the same run. The row stays open with the ff figure after
five attempts.

Attempt 6: the sign-magnitude trim
----------------------------------

The trim's sign unit gave way to a side bit that steers the magnitude units, and a clear bit now draws
nothing (``doc/failures.rst``, receiver slicers). In the clean-clone CI run on that trim the short
trace's worst slicer is slicer 2 at every corner, on its trained codes 17, 16 and 18:

.. list-table::
   :header-rows: 1

   * - Corner
     - Slicers 0 to 3, transistors (mV)
     - The same in the model (mV)
   * - tt
     - -4.05, -0.03, -12.38, -4.34
     - +13.65, +13.86, -5.30, +8.70
   * - ss
     - +5.68, -4.41, -5.70, +3.99
     - +9.06, +4.90, -2.16, +7.59
   * - ff
     - -9.02, -6.01, -25.82, -7.68
     - +12.71, +13.72, -10.24, +7.57

The row was met at tt before this change (4.48 mV) and now misses there as well. Slicer 2 carries the
largest code, and on the transistors it sits 8 to 19 mV below the others at tt and ff. The model's trim
table is one set a mode, and each of its codes is measured on one slicer only, so slicer 2's own
weight of bit 4 under the lane's mismatch is not in it, and the logic trains slicer 2 on another
slicer's bit 4. The shift of every slicer below its threshold at ff, the untrimmed slicer 0 among them,
is the one seen in attempt 5. The row stays open with these figures after six attempts. A model that
measures every code on every slicer is the next step.
