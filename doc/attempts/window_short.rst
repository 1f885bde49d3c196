Short trace window at ss
========================

In short mode the receiver is unterminated, so the driver charges 0.5 mm of trace and 150 fF of pad at
each end through its NMOS pull-up legs. The pull-up is a source follower. As the open pad nears vdd
minus the threshold, the follower's current falls off exponentially and the pad keeps creeping up
for many UI. A lone one therefore stops well short of the level reached after a run of ones, and
at ss the gap is largest. The row ``window_short`` (``model.window_short_ui``, at least 0.35 UI at
every corner) gave 0.456 UI at tt, 0.280 at ss and 0.544 at ff on the model, with 189 mV of ISI
against a 329 mV main cursor at ss (``model/budget.py``).

The short mode runs one swing code (``SWING_SHORT``, 15) and one vref (0.23 V) at every corner.
Terminating the short trace gave 0.664 UI at ss on the model, but it was ruled out, because short
mode is unterminated by definition.

Attempts
--------

Every window below comes from the model bench (``benches/model/model_bench.py --corner C``), on
parameters from schematic runs at that corner, with 1 mV rms input noise and 1 ps rms on each
window edge. The open-pad levels come from ``benches/tx/tx_driver_bench.sp`` at ss (schematic,
0.4 pF open load, the bench's own long code), a lone one against the level after eight ones.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lone one against a run at ss (mV)
     - Window at tt, ss, ff (UI)
     - Outcome
   * - 1
     - vref swept from 0.20 to 0.25 V
     - 385.5, 517.4
     - 0.472, 0.312, 0.552 at 0.22 V, and 0.320 at ss at 0.225 V
     - misses at ss
   * - 2
     - swing code 11, 13 or 15
     - high level 500, 506, 511 (transmit deck)
     - not run
     - no help
   * - 3a
     - pull-up followers in slvt
     - 436.0, 574.6
     - not run
     - no help
   * - 3b
     - pull-up followers doubled, their resistors raised to keep each leg at 560 ohm
     - 402.2, 539.6
     - not run
     - no help
   * - 3c
     - 700 ohm pad bleed in the driver
     - not run
     - ss only, 0.656
     - meets, costs long-mode swing
   * - 3d
     - 1.5 kohm pad bleed in the driver
     - 367.2, 440.8
     - 0.688, 0.616, 0.712
     - meets, taken

Vref and swing code
~~~~~~~~~~~~~~~~~~~

The vref sweep ran on each corner's model parameters with the slicers' transfer left as measured at
0.23 V. The best value at ss, 0.225 V, gave 0.320 UI, and 0.22 V gave 0.312 UI at ss, 0.472 at tt
and 0.552 at ff. No single vref reaches 0.35 UI at ss, because the ISI is about 60 % of the main
cursor there and moving the threshold only trades the upper half-eye for the lower one.

The swing code does not help either. The open pad settles near the follower's cut-off whatever the
number of legs, so at ss its high level is 0.500 V at code 11, 0.506 V at code 13 and 0.511 V at
code 15 (transmit deck of the model's characterisation).

A stronger pull-up
~~~~~~~~~~~~~~~~~~

We first tried to make the follower itself faster. An slvt follower lifts the whole curve by about
55 mV and doubling the follower's fins lifts it by about 20 mV, but the lone one still ends at
0.76 and 0.745 of the level after eight ones, against 0.745 in the original driver. The creep is
set by the follower's subthreshold slope, about 100 mV for each tenfold of time, and neither the
threshold nor the width changes that slope. We did not take these to the model bench.

Pad bleed
~~~~~~~~~

A resistor from the pad to vss inside the driver holds the open pad where the follower still
carries a few hundred microamps, so the creep ends within a UI or two. The high level drops from
0.511 V to 0.439 V at ss (1.5 kohm), but a lone one now reaches 0.83 of it. With 700 ohm the
window at ss was 0.656 UI and the long trace's window fell from 0.640 to 0.584 UI, so we kept the
larger value, which still leaves a wide margin at ss. The bleed is always in, because the driver
has no mode input. On the terminated long trace it sits beside the 50 ohm far end and costs a few
millivolts of swing.

Result
------

The 1.5 kohm bleed (``R9`` of ``cells/tx_driver.sch``, scaled by rscale) is the design. Vref stays at
0.23 V and ``SWING_SHORT`` at 15.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - ss
     - ff
   * - window, short trace (UI), before
     - 0.456
     - 0.280
     - 0.544
   * - window, short trace (UI), with the bleed
     - 0.688
     - 0.616
     - 0.712
   * - eye, short trace (mV), with the bleed
     - 566.5
     - 315.8
     - 666.7
   * - short mode high level (mV), with the bleed
     - 450.8
     - 438.6
     - 474.3
   * - window, long trace (UI), before
     - 0.624
     - 0.640
     - 0.672
   * - window, long trace (UI), with the bleed
     - 0.648
     - 0.616
     - 0.696
   * - whole model bench without training (CPU s)
     - 412
     - 423
     - 429

The model bench at ss was run once more on the committed netlist with the training. It gave the
same windows, trained both traces in 902 word clocks (delay codes 50 long and 20 short) and took
388 CPU s, against 417 CPU s before the change.

The long mode's own benches were run again at ss and ff on the schematic, before and after the
change. ``tx_serialiser`` runs the corner's long code (15 at ss, 9 at ff) into 50 ohm pads, and
``tx_driver_bench.sp`` picks the code that holds the output resistance nearest 50 ohm.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - ss before
     - ss after
     - ff before
     - ff after
   * - tx_mux4 window margin (ps)
     - 84.07
     - 84.07
     - 76.31
     - 76.31
   * - order errors in 128 bits
     - 0
     - 0
     - 0
     - 0
   * - pad high level (mV)
     - 198.3
     - 195.6
     - 227.0
     - 222.5
   * - pad rise and fall, 20 to 80 % (ps)
     - 9.50, 11.89
     - 9.46, 11.82
     - 7.20, 9.22
     - 7.11, 9.06
   * - data energy (pJ/bit)
     - 0.0908
     - 0.0918
     - 0.1141
     - 0.1161
   * - output resistance up, down at the bench's code (ohm)
     - 50.6, 48.4 (code 15)
     - 52.6, 50.4 (code 14)
     - 46.4, 48.8 (code 9)
     - 50.0, 52.5 (code 8)
   * - tx_serialiser bench (CPU s)
     - 69
     - 58
     - 69
     - 62

With the bleed, the code nearest 50 ohm moves from 15 to 14 at ss and from 9 to 8 at ff. A chip
can't choose its code by corner, so the serialiser bench and the lane run the long mode's register
default, code 13, at every corner. There ``tx_driver_bench.sp`` gives 41.8, 56.5 and 31.3 ohm pulling
up at tt, ss and ff (schematic, with the bleed), which the pending list carries against the driver's
budget of 50 ohm within 15 %.

At tt ``tx_driver_bench.sp`` gives 50.9 and 50.9 ohm at code 11 before and 49.2 and 49.2 ohm after.
At each corner's nearest code the output resistance stays within 15 % of 50 ohm, and the pad
edges stay under 20 ps. In short mode
the bleed draws about 0.3 mA while the pad is high, which is about 7 fJ a bit at 16 Gb/s against the
0.9 pJ/bit of the whole slice. The lane was not run, so ``lane_short.energy_pj`` and the transistor
PRBS on the short trace have not been remeasured with the bleed.
