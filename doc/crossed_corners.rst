Crossed corners
===============

The locked corners tie the slow process to the hot end, the low supply and the high resistors and
capacitors, and the fast process to the cold end, the high supply and the low ones. The
specification allows any supply from 0.665 to 0.735 V, any temperature from -20 to 110 C and any
spread of the IP's resistors and capacitors within 20 %, in any combination. We run each block's
shortest bench once at four crossings that the corners leave out. These runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From
     - Changed
   * - ss_cold
     - ss
     - -20 C
   * - ff_hot_low_supply
     - ff
     - 110 C and 0.665 V
   * - ss_rc_low
     - ss
     - rscale = cscale = 0.8
   * - ff_rc_high
     - ff
     - rscale = cscale = 1.2

``make crossed`` runs ``signoff sim`` once for each bench and crossing, two at a time, with the
changes given as ``--at``. It prints each bench's figures and signoff's verdict on each of the
bench's rows, and keeps the logs in ``build/crossed/BENCH/CROSSING/``. The benches are chosen by
``CROSSED``, for example ``make crossed CROSSED="tx_serialiser retimer rx_integrator delay"``.

Results
-------

The table comes from runs of ``make crossed`` with the benches ``tx_serialiser``, ``retimer`` and
``rx_integrator`` (schematic). The integrator's rows with its earlier pair of 32 lvt fins come from
the same ``signoff sim`` commands, run before the pair changed. The ``delay`` rows come from one run
of the ``delay`` bench at each crossing through ``benches/crossed/crossed.py`` (schematic), also
with the earlier pair. Every row is met with the present cells except ``review_r4_edge_steps`` at ff_rc_high, a stretch row. There the
binary step from code 1 to 2 is 0.93 ps on rising edges and 0.80 ps on falling ones, while the
worst step pair at ff differs by 6.2 %. The cause has not been looked into.

The transmitter's runs came before the driver's pad bleed and before its bench took the long mode's
register default, code 13, at every corner, and the integrator's before the trim's lines were
stiffened. Three crossings are kept as rows of the project's configuration and run in CI on the
present cells. In the clean-clone CI run of commit 039600e they gave 83.56 ps for
``review_r2_window_cold`` (ss_cold), 33.17 mV for ``review_r3_saturation_long_hot``
(ff_hot_low_supply) and 1.11 for ``review_l5_pass_delay`` (ss_cold).

The short trace's lane also runs at ss_cold in CI (rows ``review_h2_errors_short_cold`` and
``review_h2_positions_short_cold``), where the pad's input switch is weakest. It first stopped in
the characterisation, whose AC analysis of the slicers' load found no operating point, and then in
the transistor run on an idle TX input's source with no wire load (``doc/failures.rst``). In the
clean-clone CI run of commit 039600e it carried 136 bits over 127 PRBS7 positions with no error on
the codes trained on the model at that crossing, with an eye of 178.5 mV (``lane_short``,
schematic, 652 CPU s).

.. list-table::
   :header-rows: 1

   * - Block
     - Row (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_rc_low
     - ff_rc_high
   * - tx_mux2, tx_retime, tx_mux4 (``tx_serialiser``)
     - review_r2_window (at least 20 ps)
     - 83.52, met
     - 78.63, met
     - 84.07, met
     - 76.31, met
   * - tx_serialiser, tx_driver (``tx_serialiser``)
     - review_r2_order (0 errors)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - rx_retimer, word_divider (``retimer``)
     - review_r1_margin (at least 20 ps)
     - 60.27, met
     - 65.27, met
     - 58.60, met
     - 68.13, met
   * - rx_retimer (``retimer``)
     - review_r1_captures (0 errors)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - rx_retimer, word_divider (``retimer``)
     - review_r1_words (0 errors)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - delay_line (``delay``)
     - delay_step (at most 3 ps)
     - 1.763, met
     - 1.502, met
     - 2.042, met
     - 1.268, met
   * - delay_line (``delay``)
     - delay_range (at least 70 ps)
     - 191.8, met
     - 159.4, met
     - 217.1, met
     - 131.4, met
   * - delay_line (``delay``)
     - delay_reversals (0 steps)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - clock_receiver, delay_line (``delay``)
     - review_r4_duty (at most 1 ps)
     - 0.5949, met
     - 0.4833, met
     - 0.2718, met
     - 0.8399, met
   * - divider2, phase_buffer (``delay``)
     - review_r4_quadrature (at most 2 ps)
     - 1.132, met
     - 0.8499, met
     - 0.4753, met
     - 1.092, met
   * - delay_line (``delay``)
     - review_r4_edge_steps (at most 10 %, stretch)
     - 7.829, met
     - 4.399, met
     - 7.289, met
     - 15.22, missed
   * - delay_line (``delay``)
     - review_s1_range (at least 130 ps)
     - 191.8, met
     - 159.4, met
     - 217.1, met
     - 131.4, met
   * - rx_integrator, rx_bias, pair of 32 lvt fins (``rx_integrator``)
     - review_r3_saturation_long (at least 0 mV)
     - 111.58, met
     - -8.14, missed
     - 3.63, met
     - 88.72, met
   * - rx_integrator, rx_bias, pair of 48 rvt fins (``rx_integrator``)
     - review_r3_saturation_long (at least 0 mV)
     - 161.44, met
     - 36.65, met
     - 51.32, met
     - 137.86, met
   * - rx_integrator, rx_bias, pair of 32 lvt fins (``rx_integrator``)
     - review_r3_saturation_short (at least 0 mV)
     - 210.77, met
     - 87.27, met
     - 101.42, met
     - 186.45, met
   * - rx_integrator, rx_bias, pair of 48 rvt fins (``rx_integrator``)
     - review_r3_saturation_short (at least 0 mV)
     - 261.63, met
     - 134.24, met
     - 150.96, met
     - 236.01, met
   * - rx_integrator, rx_bias, pair of 32 lvt fins (``rx_integrator``)
     - review_r3_common_mode_long (100 to 250 mV)
     - 134.65, met
     - 151.06, met
     - 141.17, met
     - 154.73, met
   * - rx_integrator, rx_bias, pair of 48 rvt fins (``rx_integrator``)
     - review_r3_common_mode_long (100 to 250 mV)
     - 133.50, met
     - 149.71, met
     - 139.10, met
     - 154.05, met
   * - rx_integrator, rx_bias, pair of 32 lvt fins (``rx_integrator``)
     - review_r3_common_mode_short (100 to 250 mV)
     - 133.20, met
     - 149.69, met
     - 139.10, met
     - 153.98, met
   * - rx_integrator, rx_bias, pair of 48 rvt fins (``rx_integrator``)
     - review_r3_common_mode_short (100 to 250 mV)
     - 131.27, met
     - 148.06, met
     - 136.43, met
     - 153.21, met
   * - rx_integrator, rx_bias, pair of 32 lvt fins (``rx_integrator``)
     - review_l5_pass_delay (at most 1.5)
     - 1.088, met
     - 0.973, met
     - 1.086, met
     - 0.814, met
   * - rx_integrator, rx_bias, pair of 48 rvt fins (``rx_integrator``)
     - review_l5_pass_delay (at most 1.5)
     - 1.079, met
     - 0.973, met
     - 1.078, met
     - 0.816, met

The same runs give these figures of the transmitter against the block budgets of the plan, which
no row holds:

.. list-table::
   :header-rows: 1

   * - Figure (budget)
     - ss_cold
     - ff_hot_low_supply
     - ss_rc_low
     - ff_rc_high
   * - tx_mux2 clock to output, ps (at most 40)
     - 33.5
     - 28.5
     - 37.7
     - 23.8
   * - worst tx_retime setup or hold, ps (at least 20)
     - 29.2
     - 27.1
     - 25.0
     - 23.2
   * - tx_mux4 output edge, ps (at most 20)
     - 9.6
     - 8.6
     - 12.4
     - 6.5
   * - tx_mux4 duty error of the clock copy, ps (at most 2)
     - -0.99
     - -1.51
     - -0.40
     - -1.81
   * - pad high level, long code, mV
     - 193.5
     - 194.8
     - 212.1
     - 204.3

The TX cells other than tx_driver and the whole retimer hold no IP resistor or capacitor, so the R
and C crossings move only the pad level and the driver's edges. The retimer's figures at ss_rc_low
and ff_rc_high equal those at ss and ff. The worst retimer margin at every crossing is the hold of
rank 1 with the early slicer timing, as at the locked corners.

At ss_cold the serialiser bench first stopped in its operating point, with NaN on every node. The
bench now ramps its supplies and inputs from 0 V (``doc/failures.rst``, Transmitter), and the
figures at tt did not move.

At ff_hot_low_supply the integrator's pair first left saturation in long mode. The fast process
at 110 C gives the lvt pair so low a threshold that its common node sat below the drains' window-end
level plus Vdsat. The pair is now rvt with 48 fins (``doc/failures.rst``, Receiver slicers), which
raises the long mode's margin by 45 to 50 mV at every crossing and moves the window-end common mode
by at most 3 mV. The L5 row keeps its own -20 C, so at ss_rc_low it was judged at ss, -20 C and R and
C at 0.8.

The same runs give these integrator figures, which no row holds. The tail's headroom is its
source-drain voltage over its Vdsat, worst over the window at inputs up to 10 mV.

.. list-table::
   :header-rows: 1

   * - Figure (pair)
     - ss_cold
     - ff_hot_low_supply
     - ss_rc_low
     - ff_rc_high
   * - gain, long, V/V per UI (32 lvt)
     - 3.59
     - 2.94
     - 2.58
     - 4.36
   * - gain, long, V/V per UI (48 rvt)
     - 3.87
     - 3.25
     - 2.82
     - 4.68
   * - tail headroom, short, mV (48 rvt)
     - 25.8
     - 100.9
     - 71.5
     - 117.8
   * - input load per slicer, fF (32 lvt)
     - 1.89
     - 2.36
     - 1.89
     - 2.46
   * - input load per slicer, fF (48 rvt)
     - 2.27
     - 2.81
     - 2.24
     - 2.99
