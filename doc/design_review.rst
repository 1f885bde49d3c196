Design review
=============

Before design work the plan was reviewed against the specification, the locked limits and the kit
notes. Each fault was shown with a concrete case worked through the plan by arithmetic. A second
reading of the plan, again without simulation, added the cases S1 to S3. The landed lane was then
reviewed (L1 to L7), and so was the landed slice in both modes with its trained lane (M1 to M6, the
held-out runs H1 and H2, and the later findings H3 and H4). Every fault was taken into the design
with no limit eased. Each one is covered by a bench, or stands in ``signoff/pending`` as not covered
yet. The rows named ``review_*`` in ``signoff/trolleylink.toml`` run the covering benches in CI, at
every corner or at the crossing that the row names.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 4:8 retimer that samples all four slicers on one 2 GHz edge has a common valid window of
       about 0.6 UI at ss, less than 20 ps of setup and hold need.
     - PRBS rows at ss and ff
     - Slicers 0 and 1 are captured on ph0 and slicers 2 and 3 on ph2. Two ranks still could not give
       the last rank 2 UI, so q0 and q1 are captured again on ph2 and the earlier group is held on
       c2b: four ranks in all.
     - Rows ``review_r1_*`` run ``benches/retimer/retimer.py`` at tt, ss and ff, with the slicer
       outputs at both ends of their timing range. Worst margin 58.5 ps at ss (rank 1 hold), no
       capture or word errors, in the bench's own runs with the dynamic ``rx_flop``. The same rows
       hold at the four crossed corners (``doc/crossed_corners.rst``).
   * - R2
     - All four tx_mux2 outputs change together every 250 ps, so one always changes inside a tx_mux4
       window and up to 18 ps of that window carries the wrong bit.
     - model agreement, PRBS rows
     - Each tx_mux4 input is retimed by a flop on the phase two UI from its window, so it changes
       2 UI before the window opens and 1 UI after it closes.
     - Rows ``review_r2_*`` run ``benches/tx/tx_serialiser_bench.py`` at every corner. The worst input
       margin to its window is 76.4 ps at ff, and the pad bits come out in order.
   * - R3
     - With the tail switched by the window alone, the window-end common mode grows 2.5 to 4.6 times
       from ss short to ff long, so the pair leaves saturation and the StrongARM's PMOS inputs cut off.
     - PRBS row at ff, eye height
     - rx_bias sets the tail current from a replica integrator clocked by the same phases, so the
       window-end common mode holds over corners and modes. The trim current comes from the same bias.
     - Rows ``review_r3_*`` run ``benches/rx/rx_integrator.sp`` at every corner. The window-end common
       mode stays within 130 to 161 mV over corners and modes, and the pair keeps 57.7 mV of headroom
       at ss (long trace, 10 mV input). Row ``review_r3_saturation_long_hot`` holds the headroom at
       ff with 110 C and 0.665 V, where the earlier lvt pair left saturation (33.2 mV now, from
       -8.1 mV). At the largest steps of the same run's sweep (150 mV) the pair leaves saturation,
       which the model follows through the measured transfer (R10).
   * - R4
     - An NMOS switch to a grounded capacitor loads only the rising clock edge, which shrinks the
       8 GHz high time, gives reversals or large steps at the binary-to-thermometer carry, and moves
       windows 1 and 3 against 0 and 2.
     - delay rows, PRBS rows
     - Every load unit is a transmission gate with its capacitance split over both outputs of its
       stage, so both edges see it. Two binary bits, thermometer above them.
     - The ``delay`` bench at every corner, with the locked delay rows and rows ``review_r4_*``. Step
       2.055 ps at ss, range 131.5 ps at ff, no reversals, duty error at most 0.637 ps and quadrature
       error at most 0.982 ps. The rising and falling steps differ by at most 7.5 % at the corners.
       At ff with R and C 20 % high, a crossing outside CI, they differ by 15.2 % at one binary step,
       over the delay cell's 10 % (``delay_edge_steps`` in ``signoff/pending``).
   * - R5
     - The sequencer ran on the word clock that the RX dividers make, so resetting the dividers
       stopped its own clock and bring-up could hang.
     - training rows, logic
     - A free-running control clock from the die's TX clocking, with an asynchronous power-on reset;
       rx_reset is a fixed-length request.
     - The ``logic`` bench's case ``rx_reset_running`` sends ``rx_reset`` with the word clocks
       stopped and the control clock running, and the sequencer retrains to word alignment with every
       status bit clear. The Icarus reset test of the top fails on any unknown output after
       ``por_n`` (``doc/logic.rst``).
   * - R6
     - Deskew waited for PRBS lock, which never comes when the window starts in the closed band.
     - training rows
     - Deskew by error counts per code with no lock; training counts only when every status bit is
       clean.
     - The ``logic`` bench's case ``deskew_closed_start`` checks the bits whose window at code 0
       lay in the closed band, and ``eye_centre_low`` and ``eye_centre_high`` those with an eye centre
       near either end of the line. Training counts only when every status bit is clear.
   * - R7
     - A model that places the window by the delay line alone leaves out 65 to 110 ps of clock
       receiver, divider, phase buffer and window gate.
     - PRBS rows, model agreement
     - The model takes the window start against code from the clock pad to each window.
     - ``benches/model/characterise.py`` measures the window start against 16 codes from the clock
       pad through the clock receiver with its spine, the delay line, divider2, the phase buffer and
       the window gate, on both clock edges, with the TX data-to-clock skew at the pads. The lane
       prints the model's window offset beside the transistors' (``window_centre_error_ps``).
   * - R8
     - PRBS7 has no word boundary, so two bits trained a UI apart pass their checkers with words
       shifted by one bit.
     - the slice carries no words
     - A word-alignment stage with a fixed word whose 32 rotations all differ.
     - The ``logic`` bench's case ``two_bits_ui_apart`` trains bits 0 and 15 a UI apart and checks
       their words.
   * - R9
     - The CI budget counted only the six lane runs and came to 36 to 58 minutes on 8 cores.
     - CI time
     - Place and route once in the build, short benches for faults, at most 16 delay codes in lane
       and model benches.
     - The table of measured bench times below.
   * - R10
     - A linear integrator model reads 11 to 25 % high on eye height because the PMOS pair
       compresses large inputs.
     - model agreement
     - The model integrates the measured large-signal transfer of the integrator.
     - ``benches/model/characterise.py`` measures each slicer's window-end difference against a held
       input from -150 to +150 mV at both modes' common modes, and its gain and shift against trim
       code, and the model integrates through that table. The lane's ``eye_error_pct`` compares it
       with the transistors (row ``model_agreement``).
   * - S1
     - A 90 ps delay range does not always hold a whole error-free run. At ff an error-free run can be
       45 ps wide and repeats every UI, so a whole run is certain only if the range exceeds
       62.5 + 45 = 107.5 ps. With 90 ps about 28 % of lanes, by clock-path phase, would find none.
     - deskew fails on good lanes
     - The delay line is designed for at least 130 ps at ff (two UI plus margin) with a step of at
       most 3 ps at ss. Load capacitance is gate capacitance, which does not follow the IP capacitor
       spread, so the unit moves only 1.65 times from ff to ss.
     - Row ``review_s1_range`` holds the ``delay`` bench's range at ff to 130 ps (131.5 ps), and the
       locked step row holds the step at ss. The ``logic`` bench's case ``phase_sweep`` trains 30
       bits whose clock-to-data phases sweep 29/32 UI in steps of 2 ps, each with a window, no lock
       error, its margin and its words.
   * - S2
     - Nothing tells the far transmitter when to change its pattern. If die B leaves reset 300 word
       clocks after die A, A stops sending PRBS7 while B is still in deskew, and A waits for an
       alignment word that B sends too late for the 200-clock budget.
     - training fails on a good link
     - Rule for the sequencer: both dies send PRBS7 until both report lock, then the alignment word
       until both report alignment, by a register handshake, and the alignment time-out starts at
       that command.
     - The ``logic`` bench's case ``reset_staggered`` releases die B 300 word clocks after die A, and
       both train clean.
   * - S3
     - Per-bit word dividers and FIFOs can leave bits a whole word apart with every status clean,
       because the repeated alignment word hides a delay of one word.
     - corrupt parallel data
     - Rule for word alignment: end with a single marker word, and adjust each bit's FIFO read
       position until all 16 markers come out on the same control clock.
     - The ``logic`` bench's case ``word_phases`` gives each die's bits at least 8 word-clock phases,
       and the words of all bits must come out equal to those sent.
   * - L1
     - clock_receiver drove one delay line in the lane and the delay bench, but sixteen delay lines
       and the clock spine in the slice, a fan-out near 19 at 8 GHz.
     - duty and quadrature rows, window positions, energy
     - ``lane_rx`` carries the clock spine (two branches of 150 um, 470 ohm and 22 fF each at tt,
       written in ``spice/lane.sp``) with fifteen idle delay-line input stages (``delay_input``)
       beside this bit's line. Their whole energy is charged to the one bit.
     - The ``delay`` bench and ``lane_long`` at every corner run the receiver with the sixteen loads
       and the spine. The delay bench's duty error is at most 0.593, 0.612 and 0.637 ps at tt, ss and
       ff over 68 codes and both modes (row at most 1 ps), with the step and range rows met.
   * - L2
     - The delay bench loaded each phase with 8 fF, but ph0 drives about 124 fins and ph1 about 92.
     - quadrature row, window width
     - ``rx_bit`` balances the phases with gate dummies, and the delay bench takes its clock pad from
       ``tx_clock`` through the long clock trace, as the lane does.
     - The ``delay`` bench judges quadrature on a run of the whole receiver, slicers, retimer and word
       divider in transistors, at codes 0, 64 and 127 and the code with the worst half period:
       0.966, 0.848 and 0.982 ps at tt, ss and ff over both modes (row at most 2 ps). Its sweep of
       68 codes runs the delay line with the data side, divider and phase buffer replaced by gates of
       the same fins, models and lengths, which a test checks against the netlist.
   * - L3
     - eye_mv was the lowest one minus the highest zero of the integrator difference, but the
       StrongARM decides at zero.
     - eye height, model agreement
     - eye_mv is twice the smaller of the two half-eyes about zero, with the opening and both
       half-eyes printed beside it, in the lane and the model alike.
     - ``tests/test_measure.py`` holds an off-centre eye whose opening is wide and whose smaller
       half-eye sets eye_mv. ``lane_long`` prints eye_mv, the opening and the half-eyes of each
       slicer. At tt its worst slicer has half-eyes of 120.8 and 202.3 mV, so eye_mv is 241.6 mV
       where the opening is 323.1 mV (schematic, the lane's design run on the logic's codes).
   * - L4
     - The trim units were slices of the pair's 60-fin tail, so large codes left the pair too little
       current: 2.7 to 4.2 mV steps at the carry from 15 to 16, 50 to 73 mV at code 24 and no balance
       at code 31.
     - offset residual, eye of a trimmed slicer, model agreement
     - rx_trim adds a source current to one drain and a sink current to the other, every unit on a
       drain and switched in its source, so the pair keeps its tail at every code. Bit 5 chooses the
       drains and bits 4 to 0 the magnitude.
     - The ``offset`` bench at every corner, four slicers with 16 mismatch seeds and a named case,
       rows ``review_l4_trim_range`` (at least 50 mV) and ``review_l4_trim_step`` (at most 4 mV):
       range 55.7, 63.6 and 51.7 mV and largest step 3.12, 3.48 and 3.04 mV at tt, ss and ff before
       mismatch, with no step against the code's order, in the clean-clone CI run on the schematic.
       The model carries each slicer's gain and shift against trim code
       (``benches/model/characterise.py``).
   * - L5
     - The pad input passed a 4-fin NMOS at cal_bar and the vref input had none, so at ss and -20 C
       the pad side saw 1.4 kohm at 0 V and 5.3 kohm at 0.4 V.
     - short-trace PRBS and window rows
     - A transmission gate on the pad input and an equal one, always on, in series with vref: 1.4 to
       2.1 kohm.
     - ``rx_integrator`` prints the switch's delay into the gate at 20 GHz with the pad at vref and at
       the short mode's high level, and their ratio (``pass_delay_ratio``). At ss and -20 C (row
       ``review_l5_pass_delay``) the ratio is 1.11 in the clean-clone CI run, against 2.18 with the
       NMOS alone. With a 25 ohm source the NMOS alone moved no other integrator figure by more than
       0.5 mV.
   * - L6
     - The lane picked swing code 11, 15 or 9 by corner, which a chip can't do.
     - every lane row, energy
     - One swing code a mode, the register block's default (``SWING_LONG`` 13 and ``SWING_SHORT`` 15
       in ``rtl/trolleylink_pkg.sv``), and one Vref a mode (0.08 V long, 0.23 V short).
     - ``lane_long`` takes the swing code from the register default at every corner, and the
       ``tx_serialiser`` bench the long one. With code 13 the lane carries PRBS7 with no error at tt, ss
       and ff, with eyes of 241.6, 121.1 and 292.4 mV (schematic, the lane's design runs).
   * - L7
     - A corner of ``lane_long`` cost 54 to 61 CPU minutes and the whole CI 266.
     - CI lands at all
     - The lane deck ran its transient twice (its ``.meas`` lines and the ``run`` of its control
       block), so the measures moved into the control block after one run. The slicers' bias starts
       from a preset, so the lane settles in 2.2 ns instead of 5.5 ns. Step and tolerance settings
       were checked (``doc/failures.rst``). The block benches take fewer codes and one settle.
     - Every bench prints cpu_s, and ``.ci/run`` prints the run's CPU minutes at its end. Before the
       cuts a run with ``lane_long`` alone and no planted fault took 266. The clean-clone CI run of
       commit 039600e took 262.1 CPU minutes with both lanes and the three planted faults, over the
       plan's 150, and ``lane_long`` 780, 747 and 831 CPU s at tt, ss and ff against the old 2562,
       2159 and 3224 s (table below). ``doc/attempts/ci_cpu.rst`` has the attempts on the whole
       run's time. The lane also characterises the model and trains the link, and every bench runs
       its own characterisation (``lane_cpu`` and ``ci_cpu`` in ``signoff/pending``). The old lane's
       single run at its own code 53 at tt moved the eye by +1.1 %, the energy by +0.7 % and the
       latency by -0.2 %, with no error.
   * - M1
     - The offset bench held pad and vref at 0.1 V, neither mode's level. At 0.23 V the largest trim
       step was 4.61 mV at ff, because the trim lines copy the tail's gate while in short mode the
       tail keeps only 0.19 V across it (0.33 V in long mode), so the trim carried about 8 % more
       current per unit of tail current.
     - offset_residual and the trim rows in short mode
     - Each trim line's copy of the tail passes a pmos_rvt device like the pair's, gate at vref
       (``Ncopy_fine`` and ``Ncopy_coarse`` in ``cells/rx_bias.sch``), so the copy loses the headroom
       that the tail loses, with the lines at 17 and 34 tail fins.
     - The ``offset`` bench runs the 16 seeds at 0.08 V and at 0.23 V, prints each mode's figures and
       judges the worse one, with the residual at the far end of its bracket
       (``benches/offset/offset.py``). In the clean-clone CI run the worst residual is 3.98, 3.73
       and 3.35 mV, the smallest range 55.7, 63.6 and 51.7 mV and the largest step 3.12, 3.48 and
       3.04 mV at tt, ss and ff (schematic), every one in the short mode.
   * - M2
     - In calibration the pad side of the pair reached vref through a 2-fin NMOS behind the pass gate,
       while data passed the pass gate. With no mismatch the tied threshold sat 1.5 to 2.0 mV off the
       driven one at ss, the same sign on every slicer.
     - offset_residual, every trained eye, model agreement
     - Calibration ties the pad's pass gate to vref ahead of it, through a gate matched to the one
       that now isolates the pad (``Ntie`` and ``Nisolate`` in ``cells/rx_integrator.sch``), and vref
       passes a matched pair of always-on gates. The model carries the tied-to-driven difference
       that remains as a parameter of each mode and slicer.
     - Row ``review_m2_cal_path`` (at most 0.5 mV): the offset bench's largest tied-to-driven
       difference with no mismatch over both modes and four slicers: 0.21, 0.15 and 0.15 mV at tt, ss
       and ff in the clean-clone CI run (schematic).
   * - M3
     - In short mode the forwarded clock's line was open, its source-follower rise slowed near the top
       and the AC-coupled clock receiver switched at the mean: ck8 read 64.18 and 60.82 ps high and
       low at ss. The delay bench ran the long trace alone, at swing code 11.
     - review_r4_duty and review_r4_quadrature in short mode, the short window
     - The clock pad's termination is on in both modes (``spice/lane.sp``, and the characterisation's
       transmit deck), for 0.041 pJ/bit more in ``energy_short`` at tt (0.219 to 0.260 when the
       termination went in). The delay bench runs its receiver and quadrature runs in both modes at
       each mode's register swing code (13 long, 15 short), vref and trace, and judges the worse
       mode. The line's sweep runs in the long mode, and the short mode's half periods are decomposed
       from it and the two receivers' runs, held within 0.043 ps of a short sweep at ss by
       ``make delay-decomposition``.
     - Rows ``review_r4_duty`` and ``review_r4_quadrature`` over both modes: in the clean-clone CI run
       the duty error is 0.59 and 0.51 ps at tt, 0.34 and 0.61 ps at ss and 0.64 and 0.25 ps at ff
       (long, short), and the quadrature error 0.97 and 0.94, 0.56 and 0.85, 0.98 and 0.58 ps
       (``delay``, schematic). The short mode's ck8 reads 63.29 and 61.71 ps at ss.
   * - M5
     - The model applied the slicer's transfer, measured from -150 to +150 mV, to the window average,
       while the short pad swings about -230 to +210 mV about vref and settles within the window. The
       model's short eye read 31.2, 59.7 and 33.4 % above the transistors'.
     - model agreement on the short trace, window_short
     - The model applies each slicer's own transfer to the line's pad sample by sample over the
       aperture, the short mode's held levels run to -250 and +250 mV, and the tables of the line's
       own unsettled pad hold the whole step before its launch, so a window that a bit's skew puts
       ahead of a launch is sampled too. Each window is judged at the integrator's output
       (``model/README.md``).
     - Row ``model_agreement_short`` (at most 20 %): 1.49, 14.89 and 9.72 % at tt, ss and ff in the
       clean-clone CI run, with ``model_agreement`` at 7.52, 7.19 and 3.54 % (``lane_short`` and
       ``lane_long``, schematic). On the mended model ``window_short`` reads 0.680, 0.584 and
       0.736 UI and ``training_short`` 900, 902 and 899 word clocks (``model``), and the logic bench
       passes its 34 cases.
   * - M6
     - In the lane the most-trimmed slicer's window-end eye sat 44.5 mV off zero at the integrator
       output at tt, and eye_mv, taken about zero, hid which part was offset.
     - eye height margin, offset_residual in the lane, model agreement
     - The lane takes each slicer's eye about its own StrongARM threshold and refers each slicer's
       eye centre to the pad through its own measured transfer and trim. Referred so, the 44.5 mV
       was 2.8 mV at the pad: the pair's offset sits at its input and the trim at its output, so a
       compressive pair's large-signal eye sits off its threshold at the output while the slicer is
       centred at the pad. The model's slicers had integrated bits two UI away from the lane's; the
       model now restarts its divider onto the lane's bits and takes its eye slicer by slicer, as
       the transistors.
     - Rows ``review_m6_residual_long`` and ``review_m6_residual_short`` (at most 8 mV), printed in
       transistors and in the model. In the clean-clone CI run the long trace reads 2.42, 3.44 and
       6.24 mV at tt, ss and ff, and the short trace 12.38, 5.70 and 25.82 mV (schematic), on the
       sampled model with the short transfer held to +-250 mV. The short row is open at tt and ff,
       with slicer 2 the worst at every corner. At ff every slicer reads -6.0 to -25.8 mV, the
       untrimmed one too, while the short pad's lone ones arrive much weaker than its lone zeros
       (``doc/attempts/lane_residual_short.rst``).
   * - H1
     - With a mismatch seed other than the lane's, the lane stopped at ss before training, because
       the StrongARM threshold search spanned only plus and minus 16 mV.
     - every lane row under another draw
     - Every search of the characterisation covers a 4-sigma draw of 10 mV on every matched pair or
       searches until it brackets (``benches/model/characterise.py``, ``strongarm_deck.py``).
     - ``make seeds`` (outside CI, ``doc/mismatch_seeds.rst``): the model characterised and trained at
       ss on the offset bench's 16 seeds, both traces clean in 902 to 903 word clocks, and the
       transistor lane with no error on offset13 (long) and offset08 (short).
   * - H2
     - The short lane at ss and -20 C stopped in the characterisation, whose slicers deck found no
       operating point for the AC analysis of the slicers' load ('timestep too small' at ph0).
     - every short lane row at the crossing where the pad's input switch is weakest
     - The load is read from the charge that the deck's own held-level steps draw through the pad's
       resistance, with no AC analysis (``benches/model/extract.py``). The transistor lane then
       stopped 0.855 ns into its run on the chattering source of an idle TX data input, and the TX's
       bench inputs now carry a local net's wire load like every other net (``benches/lane/lane.py``).
     - Rows ``review_h2_errors_short_cold`` and ``review_h2_positions_short_cold``, ``lane_short`` at
       ss with -20 C: 0 errors over 136 bits and 127 PRBS7 positions in the clean-clone CI run, eye
       178.5 mV, 652 CPU s (schematic).
   * - H3
     - A stated-mismatch draw left a slicer 10.7 mV off at ss, as the sign unit's step reached 14.3 mV.
     - offset residual
     - Sign-magnitude trim, so codes 0 and 32 are one state.
     - ``offset`` bench, case ``side_gap``, 1.6 mV at ss.
   * - H4
     - Trim rows read as if under mismatch; no word on how long codes hold or on the dies' clocks.
     - documents
     - Rows say "no mismatch"; retrain after temperature or supply moves; one reference for both dies.
     - ``doc/datasheet.rst``, ``doc/logic.rst``.
   * - M4
     - The done-and-clean rule of the logic and the short trace's training count, with the smaller
       items of the same review.
     - see the review
     - Not mended yet.
     - ``signoff/pending`` (``review_m4_done_clean``, ``review_small_items``).

Bench times
-----------

These are the CPU seconds that each bench printed in the clean-clone CI run of commit 039600e
(``make test``) on 8 cores, with every bench at every corner sharing the machine. The whole run took
50.4 minutes and 262.1 CPU minutes, over the plan's 150, against 88.8 CPU minutes in the run of
commit df217f2. A run's CPU time depends on how busy the machine is: alone on it, ``lane_long`` at ss
took 635 CPU s on the trim with a sign unit and 650 s on the sign-magnitude trim, against 313 s in the
run of commit df217f2 (``doc/attempts/ci_cpu.rst``). The old lane's figures come from runs of the
earlier lane deck, which ran its transient twice.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 32

   * - Run
     - tt
     - ss
     - ff
     - Note
   * - ``lane_long``
     - 780 s
     - 747 s
     - 831 s
     - characterisation, training on the model, one transistor run; the old lane took 2562, 2159 and 3224 CPU s
   * - ``lane_short``
     - 777 s
     - 727 s
     - 813 s
     - the same script on the short trace, with its own characterisation and training; 652 s more at
       ss and -20 C
   * - ``delay``
     - 446 s
     - 510 s
     - 520 s
     - 68 codes on the clock path in the long mode, receiver runs and quadrature at two codes in each
       mode; at ss on one load the bench took 323 CPU s against 275 s for the one-mode bench
   * - ``model``
     - 368 s
     - 338 s
     - 369 s
     - characterisation, windows, training
   * - ``offset``
     - 1683 s
     - 1494 s
     - 1594 s
     - 16 seeds and the case ``side_gap`` in each mode, the two modes side by side, calibration by the
       logic's module in d_cosim with a window dropped after each code change, and the thresholds at
       codes 0 and 32 on every case
   * - ``pad_short``
     - 53 s
     - 50 s
     - 51 s
     - once more at ss -20 C
   * - ``logic``
     - 450 s
     -
     -
     - lint, Icarus benches, characterisation at tt, closed-loop cases on the built slice
   * - planted faults
     - 463 s wall in all
     -
     -
     - the model bench at ss, the retimer bench at tt and the logic bench, each in a patched copy

The offset bench is now the longest run, at 25 to 28 CPU minutes a corner. The lane's transistor run
takes about 440 to 540 CPU s in this run, and the model's characterisation and the link's training
about 290 to 315 s before it.
