trolleylink one-bit lane
========================

The lane carries one bit of the slice at 16 Gb/s, NRZ and single-ended, with the forwarded 8 GHz
clock. ``lane_tx`` serialises 8 bits at 2 GHz through a 4:1 quarter-rate mux into an NMOS driver,
and a copy of the same path sends the 1010 clock. ``lane_rx`` terminates the pads in long mode,
integrates the pad against Vref in four interleaved one-UI windows, and hands 8 bits back at 2 GHz
with the bit's 500 MHz word clock. The window position comes from the bit's own delay line in the
clock path. The slice's logic (``doc/logic.rst``) trims each slicer's offset, trains each bit's delay
code and aligns the words, and it trains on the real-number model of the slice (``model/README.md``).

Transistor figures here are from the schematic netlists (no layout is drawn), and model figures from
the model on parameters that its bench measures on the schematic at the same corner. The run that
made each one is named with its table. The tables come from one clean-clone CI run of ``make
test``, and the few figures from design-time runs outside CI say so where they stand.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - IP resistors and capacitors
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 110 C
     - +20 %
   * - ff
     - ff
     - 0.735 V
     - -20 C
     - -20 %

Every local net carries an estimated wire load of 0.15 fF. The long trace is 4 mm with 3.0 dB of
loss at 8 GHz and the short trace 0.5 mm with 1.0 dB, each with 150 fF of pad and ESD capacitance
at both ends (``make channel``, RLGC model).

Modes
-----

The mode is a register of the logic (``mode_long``). Each mode has one swing code, the register's
reset value, at every corner, and one Vref, which the benches set.

.. list-table::
   :header-rows: 1

   * - Mode
     - Trace
     - Termination
     - Swing code
     - Vref
   * - long
     - 4 mm
     - 50 ohm at the receiver
     - 13 (``SWING_LONG``)
     - 0.08 V
   * - short
     - 0.5 mm
     - none
     - 15 (``SWING_SHORT``)
     - 0.23 V

Ports
-----

.. list-table:: lane_tx (``spice/lane.sp``)
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - d0 to d7
     - in
     - data word, launched on the rising edge of c2
   * - c2, c2b
     - in
     - 2 GHz clock and its complement
   * - c4_0 to c4_3
     - in
     - 4 GHz phases, one UI apart
   * - swing0 to swing3
     - in
     - driver legs on, for data and clock alike
   * - data_pad, clock_pad
     - out
     - pads, driven through a series-terminated NMOS driver
   * - vdd_tx, vdd_txck, vss
     - supply
     - data path, clock copy, ground

.. list-table:: lane_rx (``spice/lane.sp``)
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - data_pad, clock_pad
     - in
     - pads
   * - vref
     - in
     - receiver reference, about half the pad's high level
   * - mode_long
     - in
     - turns on the 50 ohm terminations
   * - cal
     - in
     - ties every integrator input to vref for offset calibration
   * - rst
     - in
     - reset request for divider2 and word_divider, released on the delayed 8 GHz clock; while it is
       high it also presets the slicers' bias loop
   * - trimK_0 to trimK_5
     - in
     - offset trim code of slicer K: trimK_5 is the side, trimK_4 to trimK_0 the magnitude, inverted
       while trimK_5 is set
   * - dl_b0, dl_b1, dl_t1 to dl_t31
     - in
     - delay code, two binary bits and a 31-step thermometer above them
   * - d0 to d7, c2
     - out
     - received word and its 2 GHz clock
   * - w500
     - out
     - 500 MHz word clock
   * - vdd_rx, vdd_ck, vss
     - supply
     - slicers and retimer, clock path, ground

Transmitter
-----------

From bench ``tx_serialiser`` (schematic, the long mode's swing code 13 at every corner, 50 ohm load):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - pad high level (mV)
     - 219.5
     - 181.5
     - 264.1
   * - pad rise and fall, 20 to 80 % (ps)
     - 7.6, 9.9
     - 9.8, 11.9
     - 6.2, 8.4
   * - clock pad duty error (ps)
     - -0.36
     - -0.01
     - -0.08
   * - worst data-to-clock skew (ps)
     - -0.41
     - 0.26
     - -0.12
   * - worst tx_mux4 input margin to its window (ps)
     - 79.6
     - 84.1
     - 76.3

Receiver
--------

From bench ``rx_integrator`` (schematic, one slicer row with its bias, phases from sized inverters):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - integrator gain, long and short (V/V per UI)
     - 3.92, 3.94
     - 2.49, 2.49
     - 5.07, 5.10
   * - window-end common mode, long and short (mV)
     - 147.3, 145.9
     - 128.0, 124.7
     - 159.3, 158.4
   * - pair headroom at 10 mV input, long and short (mV)
     - 110.6, 209.5
     - 66.1, 166.7
     - 126.8, 224.9
   * - slowest StrongARM output after its clock, long (UI)
     - 0.51
     - 0.69
     - 0.41
   * - input load per slicer (fF)
     - 2.55
     - 2.24
     - 2.99

The input pair's headroom also holds at ff with 110 C and 0.665 V (37.3 mV in the long mode, bench
``rx_integrator``, schematic), a crossing that the locked corners leave out
(``doc/crossed_corners.rst``).

The retimer (bench ``retimer``) keeps at least 64.3 ps of setup and hold at every rank at tt, 58.6 ps
at ss and 68.1 ps at ff, in the bench's own runs on the schematic. Its eighteen flops are one cell,
``rx_flop``, a pass-gate master and slave with no keepers, so they hold a bit only while ph0, ph2 and
c2 run. When rx_reset or a missing forwarded clock stops those clocks, rx_d8 is not held, and the
word clock that would sample it is stopped as well. The word divider's three flops
(``rx_reset_flop``) are static, because its reset must hold c2 and the word clock.

Offset trim and calibration
---------------------------

The offset trim of each slicer moves its threshold by plus or minus (magnitude + 1/2) steps. With the
inputs tied (cal high), a slicer that decides 1 is moved toward 0 by codes with trimK_5 low. The logic
searches the code with the integrator inputs tied to Vref (``rtl/offset_calibration.sv``). From bench
``offset`` (schematic, 16 named mismatch seeds of 10 mV sigma on one device of every matched pair,
four slicers each, the trim found by the logic's calibration module, the residual measured at the
chosen code):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - residual offset after trim, worst (mV)
     - 4.52
     - 7.00
     - 3.52
   * - offset before trim, worst (mV)
     - 34.8
     - 34.2
     - 31.1
   * - trim range, smaller side, worst slicer (mV)
     - 59.3
     - 65.8
     - 57.3
   * - largest step between neighbouring codes (mV)
     - 2.95
     - 3.04
     - 3.31
   * - steps against the code's order
     - 0
     - 0
     - 0
   * - gain untrimmed and at the largest trim used (V/V per UI)
     - 3.88, 3.28
     - 2.44, 2.16
     - 5.01, 3.87

Clock path
----------

From bench ``delay`` (schematic, clock pad from ``tx_clock`` through the long clock trace, clock
receiver with its spine and fifteen more delay-line inputs, delay line, divider2 and phase buffer; 68
codes that see every carry, and quadrature from a run of the whole receiver at four codes):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - largest step (ps)
     - 1.44
     - 2.06
     - 1.28
   * - range (ps)
     - 164.5
     - 217.1
     - 131.5
   * - reversals
     - 0
     - 0
     - 0
   * - 8 GHz duty error over the swept codes (ps)
     - 0.50
     - 0.52
     - 0.61
   * - quadrature error (ps)
     - 0.84
     - 0.77
     - 0.90
   * - rising against falling step (%)
     - 4.5
     - 8.2
     - 6.4

Lane
----

From bench ``lane_long`` (schematic, PRBS7 over the long trace with both neighbours switching,
mismatch seed ``lane``, on the codes that the logic chose on the model at the same corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PRBS7 bit errors
     - 0
     - 0
     - 0
   * - bits compared, PRBS7 positions
     - 128, 127
     - 136, 127
     - 136, 127
   * - eye height, worst slicer (mV)
     - 224.7
     - 113.6
     - 284.9
   * - energy (pJ/bit)
     - 0.279
     - 0.235
     - 0.349
   * - data TX, clock TX, slicers and retimer, clock path (pJ/bit)
     - 0.088, 0.095, 0.028, 0.068
     - 0.069, 0.075, 0.023, 0.068
     - 0.115, 0.122, 0.033, 0.079
   * - pad-to-decision latency (UI)
     - 1.602
     - 1.798
     - 1.447
   * - model eye against the transistors' (%)
     - 10.36
     - 15.48
     - 8.39
   * - delay code, trim codes
     - 39; 0, 33, 16, 3
     - 86; 32, 33, 15, 2
     - 44; 0, 33, 16, 3

Training and windows
--------------------

From bench ``model`` (model of the 16-bit slice, two dies with their logic, parameters from schematic
runs at the same corner, no mismatch, 1 mV rms input noise and 1 ps rms jitter on each window edge):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - window width at 1e-12, long trace (UI)
     - 0.656
     - 0.616
     - 0.696
   * - window width at 1e-12, short trace (UI)
     - 0.688
     - 0.616
     - 0.712
   * - training, long trace (word clocks)
     - 901
     - 902
     - 897
   * - training, short trace (word clocks)
     - 901
     - 903
     - 899

Not met
-------

The short trace is not run in transistors yet, so its PRBS and energy rows are open, and the logic
has not been through the OpenROAD flow. With one long swing code at every corner the driver's
pull-up resistance is 41.8, 56.5 and 31.3 ohm at tt, ss and ff (``benches/tx/tx_driver_bench.sp``,
schematic, design-time runs outside CI), outside the plan's 50 ohm within 15 % at tt and ff, while
every lane row is met. Everything open stands in ``signoff/pending``.

The driver carries a 1.5 kohm bleed from its pad to ground. On the short trace it keeps the
unterminated pad's pull-up in conduction, which lifted the short trace's window at ss from 0.280 to
0.616 UI on the model (``doc/attempts/window_short.rst``). It draws about 0.3 mA while the short
trace's pad is high, about 7 fJ a bit by hand estimate, not yet simulated in a short-trace lane.
