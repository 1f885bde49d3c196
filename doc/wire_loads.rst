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
StrongARM thresholds, transmitter and clock path), whose shared runs under ``build/decks`` are keyed
by a hash that includes the header. A test in ``benches/wireload/test_tables.py`` runs ngspice on a
capacitor written like the wire load and checks that its current doubles with ``slicer_wire=2``.

How the study is run
--------------------

``make wireload`` runs ``benches/wireload/sweep.py``, which calls ``signoff sim
signoff/trolleylink.toml BENCH --corner CORNER -j 1`` for every bench that prints a margin, at tt, ss
and ff, for each of the three cases, with three runs at a time. Each run has its own folder,
``build/wireload/CASE/BENCH/CORNER``, and ``build/wireload/runs.csv`` keeps its exit code and CPU
seconds. The doubled cases run first and the lane last. ``benches/wireload/tables.py`` then reads the
figures that each bench printed in its ``command.log`` and writes one table a margin and the plot
below. It fails when a run is missing or prints no number for a figure. A missing 1x run can be
taken from the folder of a whole signoff run (``--reference``), and the table marks it.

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

A row that gives no value fails like a missed one. The 1x figures in this table are those of the
last clean-clone CI run, which ran the same netlist values.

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

