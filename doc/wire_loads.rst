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
