Wire loads
==========

No block is drawn yet, so the routing of every leaf cell is stood in for by one wire capacitor on
each local net. Its value is the corner parameter ``cwire``, 0.15 fF at every locked corner. This
page shows how each margin moves when that load doubles, first on the slicer's nets alone and then
on every net.

The slicer's own parameter
--------------------------

The wire capacitors of ``rx_integrator``, ``rx_strongarm`` and ``rx_bias`` use the symbol
``cells/symbols/slicer_wire.sym``, whose value is ``{cwire*slicer_wire}``. Every other cell keeps
``cells/symbols/wire.sym`` and ``{cwire}``. The locked corners don't set ``slicer_wire``, so
``trolleylink/sim.py`` adds ``.param slicer_wire=1`` to the corner header whenever the header has no
``slicer_wire`` of its own. It must not add it after one that signoff wrote, because ngspice keeps the
last ``.param`` of a name. Every bench writes its decks through ``trolleylink/sim.py``, the model's
characterisation included, so a ``--at`` reaches all of them.

.. list-table::
   :header-rows: 1

   * - Case
     - ``signoff sim`` option
     - Slicer nets (fF)
     - Other nets (fF)
   * - 1x
     -
     - 0.15
     - 0.15
   * - slicer nets 2x
     - ``--at slicer_wire=2``
     - 0.30
     - 0.15
   * - all nets 2x
     - ``--at cwire=0.3e-15``
     - 0.30
     - 0.30

At 1x the netlists differ from the earlier ones only in the 34 wire capacitors of the three cells,
whose value reads ``{cwire*slicer_wire}`` in place of ``{cwire}``. The decks of a 2x run carry one
``.param slicer_wire=2.0`` and no default, and so do the model's characterisation decks (slicers,
StrongARM thresholds, transmitter and clock path). A test in ``benches/wireload/test_wire_tables.py`` runs ngspice on a
capacitor written like the wire load and checks that its current doubles with ``slicer_wire=2``.

How the study is run
--------------------

``make wireload`` runs ``benches/wireload/sweep.py``, which calls ``signoff sim
signoff/trolleylink.toml BENCH --corner CORNER -j 1`` for every bench that prints a margin, at tt, ss
and ff, for each of the three cases, with three runs at a time. Each run has its own folder,
``build/wireload/CASE/BENCH/CORNER``, and ``build/wireload/runs.csv`` keeps its exit code and CPU
seconds. The doubled cases run first and the lane last. ``benches/wireload/wire_tables.py`` then reads the
figures that each bench printed in its ``command.log`` and writes one table a margin and the plot
below. It fails when a run is missing or prints no number for a figure. A missing 1x run can be
taken from the folder of a whole signoff run (``--reference``), and the table marks it.

The sweep ran on the circuits and the model of commit ``fb1af2d``, which are those of the release.

Benches whose rows carry a crossing (``rx_integrator`` at ff 110 C 0.665 V and ss -20 C,
``tx_serialiser`` at ss -20 C) run it at each corner that is asked for, because ``--corner`` takes the
place of each row's own corner. Only the crossing at the row's own corner goes into the tables.
``retimer`` and ``tx_serialiser`` contain none of the three slicer cells, so their slicer-nets runs
must repeat the 1x figures exactly, which they do.

What fails at 2x
----------------

Doubling the slicer's nets alone keeps every binding row. The lane stays error-free at every
corner, and the figures of the integrator bench move by less than 5 %. The one row it misses is the
stretch row on latency at ss, which gates nothing: the StrongARM decides later with the extra load
on its regenerating nodes, and the pad-to-decision latency goes from 1.798 to 1.884 UI (1.8 UI
limit). At 1x that row had 0.002 UI to spare, so any load on the StrongARM takes it out. A mend
would resize the StrongARM's devices rather than its wire loads, and with the lane to rerun at every
corner after it, it is not made in this study. The benches that contain none of the three cells
(``retimer``, ``tx_serialiser``) repeat their 1x figures exactly.

Doubling every net leaves the lane error-free at tt and ff, with the eye within 5 % and the energy
at tt up from 0.279 to 0.292 pJ/bit. At ss the lane gets no codes, because the model's
characterisation stops there. The rows below fail, at ss unless stated. None of them is set by the
slicer cells, and each stands until its own block is looked at.

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 14 44

   * - Row (limit)
     - 1x
     - Corner
     - All nets 2x
     - Block that sets it
   * - ``delay_step`` (at most 3 ps at ss)
     - 2.057 ps
     - ss
     - 3.06 ps
     - ``delay_cell``: the switched-load unit grows with the wire on its nodes.
   * - ``review_r4_duty`` (at most 1 ps)
     - 0.516 ps
     - ss
     - 2.008 ps
     - the delay line (``delay_input``, ``delay_cell``), whose rising and falling steps part
       (``review_r4_edge_steps`` 23.4 % at ss and 12.7 % at tt, a stretch row)
   * - ``review_r4_quadrature`` (at most 2 ps)
     - 0.772 ps
     - ss
     - 2.48 ps
     - ``divider2`` toggles on both edges of the delayed clock, so the line's duty error reaches
       the phases' spacing.
   * - ``review_r2_order`` (at most 0 errors)
     - 0
     - ss
     - 7 of 128
     - stage 3 of ``tx_serialiser``: ``tx_mux2`` into its ``tx_retime`` flop on c4_1, 18.4 ps of
       setup at the bench's threshold against 25.0 ps at 1x
   * - ``window_long``, ``window_short``, ``training_long``, ``training_short``
     - 0.616 UI, 0.616 UI, 902, 903
     - ss
     - no value
     - the model's clock-path extraction, which looks for each edge within one UI of the node before,
       while the clock receiver takes 64.3 ps from the pad at this point
   * - ``offset_residual``, ``offset_samples``, ``review_l4_trim_range``, ``review_l4_trim_step``
     - 4.52 mV, 16, 59.3 mV, 2.95 mV
     - tt
     - no value
     - the offset bench stops when the trials at a trimmed code give no slope, and two slicers drift
       against their pad trials at tt (``doc/failures.rst``)

A row that gives no value fails like a missed one. The 1x figures in this table come from the 1x
runs of the sweep, which repeat the last clean-clone CI run exactly.

Among the rows that hold, the residual offset at ss has the least left with the slicer nets doubled:
7.61 mV against 7.00 mV at 1x and the 8 mV limit. The same case lowered it at tt and ff (4.01 and
3.50 mV against 4.52 and 3.52 mV), so it moves with where each seed's threshold falls between trim
steps rather than steadily with the load.

The plot shows each row's margin over the size of its limit, at 1x and at 2x, at the row's worst
corner among those with a figure at both loads. For example, an eye of 113.6 mV against the 30 mV
limit is a margin of 2.79, and a row fails below 0. Rows whose limit is zero (the error counts and
the pair's headroom) are left out, and the runs that gave no figure are listed in the panel.

.. image:: figures/wire_loads.png

Cost of the sweep
-----------------

These are the CPU seconds of each ``signoff sim`` run at tt, ss and ff, with everything that it
started, on 8 shared cores that other runs kept busy. The last column is what each bench printed as
``cpu_s`` in the last clean-clone CI run. The 59 runs that finished took 26049 CPU s
(7.2 CPU hours).

.. list-table::
   :header-rows: 1

   * - Bench
     - 1x
     - Slicer nets 2x
     - All nets 2x
     - CI, 1x
   * - ``retimer``
     - 81, 62, 82
     - 78, 76, 74
     - 74, 75, 73
     - not printed
   * - ``tx_serialiser``
     - 180, 192, 181
     - 153, 150, 153
     - 135, 138, 140
     - not printed
   * - ``rx_integrator``
     - 502, 497, 508
     - 384, 387, 402
     - 405, 381, 401
     - not printed
   * - ``offset``
     - 451, 437, 463
     - 479, 473, 515
     - 449, 421, 459
     - 314, 299, 429
   * - ``model``
     - 437, 430, 445
     - 567, 444, 477
     - 468, 289, 480
     - 336, 327, 335
   * - ``delay``
     - 814, 760, 
     - 812, 754, 847
     - 825, 747, 809
     - 687, 649, 695
   * - ``lane_long``
     - not run
     - 1048, 1010, 1108
     - 1016, 289, 1062
     - 833, 861, 877

Every 1x run that finished (``delay`` at tt and ss, and every other bench but the lane at all three
corners) gave exactly the figures of that CI run. The sweep was stopped before ``delay`` at ff and
the lane at 1x had finished, and their 1x figures below come from the CI run, marked "1x from CI".

Results by margin
-----------------

Each table gives a bench's figure at the three wire loads, with the change from 1x. A "no figure"
entry is a run that stopped before printing the figure, and "not run" is a run that was not made.

PRBS7 bit errors, long trace (errors)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane_long.errors``, limit at most 0 (tt); at most 0 (every corner).

===============  ==  ==============  ======  ===========  ======
Corner           1x  Slicer nets 2x  Change  All nets 2x  Change
===============  ==  ==============  ======  ===========  ======
tt (1x from CI)  0   0               +0      0            +0
ss (1x from CI)  0   0               +0      no figure
ff (1x from CI)  0   0               +0      0            +0
===============  ==  ==============  ======  ===========  ======

Eye height at the worst integrator output (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane_long.eye_mv``, limit at least 30 (every corner).

===============  =====  ==============  ===============  ===========  ==============
Corner           1x     Slicer nets 2x  Change           All nets 2x  Change
===============  =====  ==============  ===============  ===========  ==============
tt (1x from CI)  224.7  228.2           +3.48 (+1.5 %)   226.4        +1.71 (+0.8 %)
ss (1x from CI)  113.6  113.2           -0.458 (-0.4 %)  no figure
ff (1x from CI)  284.9  296.5           +11.5 (+4.0 %)   297.8        +12.9 (+4.5 %)
===============  =====  ==============  ===============  ===========  ==============

Model eye against the transistors' (%)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane_long.eye_error_pct``, limit at most 20 (every corner).

===============  =====  ==============  ===============  ===========  ===============
Corner           1x     Slicer nets 2x  Change           All nets 2x  Change
===============  =====  ==============  ===============  ===========  ===============
tt (1x from CI)  10.36  9.39            -0.97 (-9.4 %)   8.9          -1.46 (-14.1 %)
ss (1x from CI)  15.48  15.87           +0.39 (+2.5 %)   no figure
ff (1x from CI)  8.39   6.41            -1.98 (-23.6 %)  7.65         -0.74 (-8.8 %)
===============  =====  ==============  ===============  ===========  ===============

Energy per bit, TX, RX and clock path (pJ)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane_long.energy_pj``, limit at most 0.9 (tt).

===============  ======  ==============  ================  ===========  ================
Corner           1x      Slicer nets 2x  Change            All nets 2x  Change
===============  ======  ==============  ================  ===========  ================
tt (1x from CI)  0.2792  0.2804          +0.0012 (+0.4 %)  0.2915       +0.0123 (+4.4 %)
ss (1x from CI)  0.2354  0.2361          +0.0007 (+0.3 %)  no figure
ff (1x from CI)  0.3488  0.3503          +0.0015 (+0.4 %)  0.3656       +0.0168 (+4.8 %)
===============  ======  ==============  ================  ===========  ================

Pad-to-decision latency (UI)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane_long.latency_ui``, limit at most 1.8 (every corner, stretch).

===============  =====  ==============  ===============  ===========  ===============
Corner           1x     Slicer nets 2x  Change           All nets 2x  Change
===============  =====  ==============  ===============  ===========  ===============
tt (1x from CI)  1.602  1.662           +0.06 (+3.7 %)   1.658        +0.056 (+3.5 %)
ss (1x from CI)  1.798  1.884           +0.086 (+4.8 %)  no figure
ff (1x from CI)  1.447  1.489           +0.042 (+2.9 %)  1.491        +0.044 (+3.0 %)
===============  =====  ==============  ===============  ===========  ===============

Window width at 1e-12, long trace (UI)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model.window_long_ui``, limit at least 0.35 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      0.656  0.648           -0.008 (-1.2 %)  0.68         +0.024 (+3.7 %)
ss      0.616  0.616           +0 (+0.0 %)      no figure
ff      0.696  0.696           +0 (+0.0 %)      0.688        -0.008 (-1.1 %)
======  =====  ==============  ===============  ===========  ===============

Window width at 1e-12, short trace (UI)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model.window_short_ui``, limit at least 0.35 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      0.688  0.696           +0.008 (+1.2 %)  0.672        -0.016 (-2.3 %)
ss      0.616  0.616           +0 (+0.0 %)      no figure
ff      0.712  0.712           +0 (+0.0 %)      0.704        -0.008 (-1.1 %)
======  =====  ==============  ===============  ===========  ===============

Training, long trace (word clocks)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model.training_long_cycles``, limit at most 2000 (every corner).

======  ===  ==============  ===========  ===========  ===========
Corner  1x   Slicer nets 2x  Change       All nets 2x  Change
======  ===  ==============  ===========  ===========  ===========
tt      901  901             +0 (+0.0 %)  901          +0 (+0.0 %)
ss      902  902             +0 (+0.0 %)  no figure
ff      897  897             +0 (+0.0 %)  900          +3 (+0.3 %)
======  ===  ==============  ===========  ===========  ===========

Training, short trace (word clocks)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model.training_short_cycles``, limit at most 2000 (every corner).

======  ===  ==============  ===========  ===========  ===========
Corner  1x   Slicer nets 2x  Change       All nets 2x  Change
======  ===  ==============  ===========  ===========  ===========
tt      901  901             +0 (+0.0 %)  902          +1 (+0.1 %)
ss      903  902             -1 (-0.1 %)  no figure
ff      899  899             +0 (+0.0 %)  900          +1 (+0.1 %)
======  ===  ==============  ===========  ===========  ===========

Residual offset after trim (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``offset.residual_mv``, limit at most 8 (every corner).

======  =====  ==============  ================  ===========  ===============
Corner  1x     Slicer nets 2x  Change            All nets 2x  Change
======  =====  ==============  ================  ===========  ===============
tt      4.524  4.009           -0.515 (-11.4 %)  no figure
ss      7.001  7.611           +0.61 (+8.7 %)    7.535        +0.534 (+7.6 %)
ff      3.519  3.497           -0.022 (-0.6 %)   3.499        -0.02 (-0.6 %)
======  =====  ==============  ================  ===========  ===============

Trim range, smaller side (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``offset.trim_range_mv``, limit at least 50 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      59.34  59.8            +0.458 (+0.8 %)  no figure
ss      65.78  66.07           +0.291 (+0.4 %)  65.71        -0.071 (-0.1 %)
ff      57.3   57.68           +0.377 (+0.7 %)  57.14        -0.159 (-0.3 %)
======  =====  ==============  ===============  ===========  ===============

Largest trim step (mV)
~~~~~~~~~~~~~~~~~~~~~~

``offset.trim_step_max_mv``, limit at most 4 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      2.949  2.954           +0.005 (+0.2 %)  no figure
ss      3.041  3.049           +0.008 (+0.3 %)  3.108        +0.067 (+2.2 %)
ff      3.309  3.288           -0.021 (-0.6 %)  3.219        -0.09 (-2.7 %)
======  =====  ==============  ===============  ===========  ===============

Largest delay-line step (ps)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``delay.step_ps``, limit at most 3 (ss).

===============  =====  ==============  ===========  ===========  ================
Corner           1x     Slicer nets 2x  Change       All nets 2x  Change
===============  =====  ==============  ===========  ===========  ================
tt               1.437  1.437           +0 (+0.0 %)  1.944        +0.507 (+35.3 %)
ss               2.057  2.057           +0 (+0.0 %)  3.06         +1 (+48.8 %)
ff (1x from CI)  1.281  1.281           +0 (+0.0 %)  1.455        +0.174 (+13.6 %)
===============  =====  ==============  ===========  ===========  ================

Delay-line range (ps)
~~~~~~~~~~~~~~~~~~~~~

``delay.range_ps``, limit at least 70 (ff); at least 130 (ff).

===============  =====  ==============  ===========  ===========  ===============
Corner           1x     Slicer nets 2x  Change       All nets 2x  Change
===============  =====  ==============  ===========  ===========  ===============
tt               164.5  164.5           +0 (+0.0 %)  200          +35.5 (+21.6 %)
ss               217.1  217.1           +0 (+0.0 %)  264.1        +47 (+21.6 %)
ff (1x from CI)  131.5  131.5           +0 (+0.0 %)  157.5        +26 (+19.8 %)
===============  =====  ==============  ===========  ===========  ===============

8 GHz duty error (ps)
~~~~~~~~~~~~~~~~~~~~~

``delay.duty_error_ps``, limit at most 1 (every corner).

===============  ======  ==============  ===========  ===========  =================
Corner           1x      Slicer nets 2x  Change       All nets 2x  Change
===============  ======  ==============  ===========  ===========  =================
tt               0.4999  0.4999          +0 (+0.0 %)  0.3761       -0.124 (-24.8 %)
ss               0.5162  0.5162          +0 (+0.0 %)  2.008        +1.49 (+289.0 %)
ff (1x from CI)  0.607   0.607           +0 (+0.0 %)  0.5133       -0.0937 (-15.4 %)
===============  ======  ==============  ===========  ===========  =================

Quadrature error of the 4 GHz phases (ps)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``delay.quadrature_error_ps``, limit at most 2 (every corner).

===============  ======  ==============  ================  ===========  ================
Corner           1x      Slicer nets 2x  Change            All nets 2x  Change
===============  ======  ==============  ================  ===========  ================
tt               0.8394  0.8375          -0.0019 (-0.2 %)  0.5598       -0.28 (-33.3 %)
ss               0.7722  0.7714          -0.0008 (-0.1 %)  2.48         +1.71 (+221.2 %)
ff (1x from CI)  0.9013  0.9042          +0.0029 (+0.3 %)  0.6635       -0.238 (-26.4 %)
===============  ======  ==============  ================  ===========  ================

Retimer setup or hold margin (ps)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``retimer.margin_ps``, limit at least 20 (every corner).

======  =====  ==============  ===========  ===========  ===============
Corner  1x     Slicer nets 2x  Change       All nets 2x  Change
======  =====  ==============  ===========  ===========  ===============
tt      64.33  64.33           +0 (+0.0 %)  59.64        -4.69 (-7.3 %)
ss      58.6   58.6            +0 (+0.0 %)  51.82        -6.78 (-11.6 %)
ff      68.13  68.13           +0 (+0.0 %)  64.87        -3.26 (-4.8 %)
======  =====  ==============  ===========  ===========  ===============

Retimer flops that captured a wrong value (errors)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``retimer.capture_errors``, limit at most 0 (every corner).

======  ==  ==============  ======  ===========  ======
Corner  1x  Slicer nets 2x  Change  All nets 2x  Change
======  ==  ==============  ======  ===========  ======
tt      0   0               +0      0            +0
ss      0   0               +0      0            +0
ff      0   0               +0      0            +0
======  ==  ==============  ======  ===========  ======

Retimed word bits out of order (errors)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``retimer.word_errors``, limit at most 0 (every corner).

======  ==  ==============  ======  ===========  ======
Corner  1x  Slicer nets 2x  Change  All nets 2x  Change
======  ==  ==============  ======  ===========  ======
tt      0   0               +0      0            +0
ss      0   0               +0      0            +0
ff      0   0               +0      0            +0
======  ==  ==============  ======  ===========  ======

tx_mux4 input margin to its window (ps)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tx_serialiser.window_margin_ps``, limit at least 20 (every corner); at least 20 (ss at temp -20).

============  =====  ==============  ===========  ===========  ===============
Corner        1x     Slicer nets 2x  Change       All nets 2x  Change
============  =====  ==============  ===========  ===========  ===============
tt            79.58  79.58           +0 (+0.0 %)  83.1         +3.52 (+4.4 %)
ss            84.07  84.07           +0 (+0.0 %)  71.62        -12.4 (-14.8 %)
ff            76.31  76.31           +0 (+0.0 %)  78.82        +2.51 (+3.3 %)
ss, temp -20  83.52  83.52           +0 (+0.0 %)  76.98        -6.54 (-7.8 %)
============  =====  ==============  ===========  ===========  ===============

Bits at the TX pad out of order (errors)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tx_serialiser.order_errors``, limit at most 0 (every corner); at most 0 (ss at temp -20).

============  ==  ==============  ======  ===========  ======
Corner        1x  Slicer nets 2x  Change  All nets 2x  Change
============  ==  ==============  ======  ===========  ======
tt            0   0               +0      0            +0
ss            0   0               +0      7            +7
ff            0   0               +0      0            +0
ss, temp -20  0   0               +0      0            +0
============  ==  ==============  ======  ===========  ======

Window-end common mode, long trace (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_integrator.cm_end_long_mv``, limit at least 100 and at most 250 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      147.3  149.4           +2.03 (+1.4 %)   149.2        +1.91 (+1.3 %)
ss      128    127.6           -0.323 (-0.3 %)  127.4        -0.561 (-0.4 %)
ff      159.3  162.3           +3.01 (+1.9 %)   162.2        +2.94 (+1.8 %)
======  =====  ==============  ===============  ===========  ===============

Window-end common mode, short trace (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_integrator.cm_end_short_mv``, limit at least 100 and at most 250 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      145.9  147.8           +1.9 (+1.3 %)    147.6        +1.75 (+1.2 %)
ss      124.7  124.2           -0.535 (-0.4 %)  123.9        -0.826 (-0.7 %)
ff      158.4  161.3           +2.94 (+1.9 %)   161.3        +2.86 (+1.8 %)
======  =====  ==============  ===============  ===========  ===============

Pair headroom at 10 mV input, long trace (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_integrator.saturation_margin_long_mv``, limit at least 0 (every corner); at least 0 (ff at temp 110, vdd 0.665).

=======================  =====  ==============  ==============  ===========  ===============
Corner                   1x     Slicer nets 2x  Change          All nets 2x  Change
=======================  =====  ==============  ==============  ===========  ===============
tt                       110.6  108.7           -1.96 (-1.8 %)  108.5        -2.18 (-2.0 %)
ss                       66.1   66.37           +0.27 (+0.4 %)  66.52        +0.421 (+0.6 %)
ff                       126.8  124.2           -2.59 (-2.0 %)  123.8        -2.93 (-2.3 %)
ff, temp 110, vdd 0.665  37.29  35.63           -1.66 (-4.4 %)  35.5         -1.78 (-4.8 %)
=======================  =====  ==============  ==============  ===========  ===============

Pair headroom at 10 mV input, short trace (mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_integrator.saturation_margin_short_mv``, limit at least 0 (every corner).

======  =====  ==============  ===============  ===========  ===============
Corner  1x     Slicer nets 2x  Change           All nets 2x  Change
======  =====  ==============  ===============  ===========  ===============
tt      209.5  207.6           -1.85 (-0.9 %)   207.4        -2.07 (-1.0 %)
ss      166.7  167.2           +0.522 (+0.3 %)  167.4        +0.706 (+0.4 %)
ff      224.9  222.3           -2.55 (-1.1 %)   222          -2.92 (-1.3 %)
======  =====  ==============  ===============  ===========  ===============

Pad switch delay at 0.4 V over that at Vref (ratio)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_integrator.pass_delay_ratio``, limit at most 1.5 (ss at temp -20).

============  ======  ==============  =================  ===========  =================
Corner        1x      Slicer nets 2x  Change             All nets 2x  Change
============  ======  ==============  =================  ===========  =================
tt            0.9556  0.9612          +0.00553 (+0.6 %)  0.9615       +0.00592 (+0.6 %)
ss            1.064   1.065           +0.00189 (+0.2 %)  1.066        +0.00206 (+0.2 %)
ff            0.8163  0.8244          +0.0081 (+1.0 %)   0.8249       +0.00859 (+1.1 %)
ss, temp -20  1.08    1.083           +0.00249 (+0.2 %)  1.083        +0.00281 (+0.3 %)
============  ======  ==============  =================  ===========  =================
