trolleylink one-bit lane
========================

The lane carries one bit of the slice at 16 Gb/s, NRZ and single-ended, with the forwarded 8 GHz
clock. ``lane_tx`` serialises 8 bits at 2 GHz through a 4:1 quarter-rate mux into an NMOS driver,
and a copy of the same path sends the 1010 clock. ``lane_rx`` terminates the pads in long mode,
integrates the pad against Vref in four interleaved one-UI windows, and hands 8 bits back at 2 GHz
with the bit's 500 MHz word clock. The window position comes from the bit's own delay line in the
clock path.

Every figure here is from the schematic netlists (no layout is drawn). The run that made each one is
named in its table, and the CI run of ``make test`` makes them all.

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

From bench ``tx_serialiser`` (long swing code of each corner, 50 ohm load):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - swing code
     - 11
     - 15
     - 9
   * - pad high level (mV)
     - 205.5
     - 198.6
     - 228.1
   * - pad rise and fall, 20 to 80 % (ps)
     - 8.2, 10.3
     - 9.4, 11.8
     - 7.2, 9.1
   * - clock pad duty error (ps)
     - -0.49
     - 0.14
     - -0.34
   * - worst data-to-clock skew (ps)
     - -0.52
     - 0.33
     - -0.37
   * - worst tx_mux4 input margin to its window (ps)
     - 79.6
     - 84.1
     - 76.3

Receiver
--------

From bench ``rx_integrator`` (one slicer row, phases from sized inverters):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - integrator gain, long and short (V/V per UI)
     - 3.40, 3.44
     - 2.24, 2.31
     - 4.45, 4.48
   * - window-end common mode, long (mV)
     - 148.5
     - 127.9
     - 158.4
   * - slowest StrongARM output after its clock, long (UI)
     - 0.45
     - 0.61
     - 0.36
   * - input load per slicer (fF)
     - 1.82
     - 1.59
     - 2.15

The retimer (bench ``retimer``) keeps at least 64.3 ps of setup and hold at every rank at tt,
58.6 ps at ss and 68.1 ps at ff, in the bench's own runs on the schematic. Its eighteen flops are one
cell, ``rx_flop``, a pass-gate master and slave with no keepers, so they hold a bit only while ph0,
ph2 and c2 run. When rx_reset or a missing forwarded clock stops those clocks, rx_d8 is not held, and
the word clock that would sample it is stopped as well. The word divider's three flops
(``rx_reset_flop``) are static, because its reset must hold c2 and the word clock.

The offset trim of each slicer moves its threshold by plus or minus (magnitude + 1/2) steps. With the
inputs tied (cal high), a slicer that decides 1 is moved toward 0 by codes with trimK_5 low. These
figures come from design-time runs of ``benches/rx/rx_trim.sp`` (schematic, one slicer with the bias
and replica, long mode), which CI does not run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range, smaller side (mV)
     - 61.5
     - 69.1
     - 58.0
   * - largest step (mV)
     - 2.54
     - 2.76
     - 2.68
   * - steps against the code's order
     - 0
     - 0
     - 0
   * - gain untrimmed and at the largest trim (V/V per UI, local slope)
     - 4.31, 3.08
     - 2.34, 1.84
     - 7.77, 6.50

Clock path
----------

From bench ``delay`` (clock receiver, delay line, divider2 and phase buffer, every code):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - largest step (ps)
     - 1.47
     - 2.07
     - 1.29
   * - range (ps)
     - 164.4
     - 216.9
     - 131.3
   * - reversals
     - 0
     - 0
     - 0
   * - 8 GHz duty error over every code (ps)
     - 0.12
     - 0.20
     - 0.43
   * - quadrature error (ps)
     - 0.97
     - 1.33
     - 0.99

Lane
----

The lane's figures over PRBS7 on the long trace, with its energy per bit, are in the results table
of ``README.md`` (bench ``lane_long``). The short trace is not run yet.
