trolleylink data slice
======================

trolleylink is a die-to-die data slice for ASAP7 at 0.7 V. A slice carries sixteen single-ended NRZ
bits at 16 Gb/s each over interposer traces, and forwards an 8 GHz clock beside them. Each bit's
receiver is a clocked integrating receiver whose one-UI window is placed by a trained delay line, so
the 4 mm trace needs no equaliser. One netlist serves a short placement (0.5 mm, unterminated) and a
long one (4 mm, terminated), chosen by a register.

The IP has three parts. The lane is one bit in transistors with the whole receive clock path:
``lane_tx`` serialises 8 bits at 2 GHz through a 4:1 quarter-rate mux into an NMOS driver, and a copy
of the same path sends the 1010 clock. ``lane_rx`` terminates the pads in long mode, integrates the
pad against Vref in four interleaved one-UI windows, and hands 8 bits back at 2 GHz with the bit's
500 MHz word clock. The logic (``rtl/``, ``doc/logic.rst``) serialises and deserialises the words,
trims each slicer's offset, trains each bit's delay code and aligns the words of the sixteen bits. The
real-number model of the slice (``model/README.md``) is what the logic trains on in the benches, with
its parameters measured on the schematic at the same corner.

Transistor figures here are from the schematic netlists (nothing analog is drawn), and model figures
from the model. The run that made each one is named with its table. The tables come from one
clean-clone CI run of ``make test`` (``signoff run signoff/trolleylink.toml``), and the few figures
from design-time runs outside CI say so where they stand.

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

.. list-table:: trolleylink_logic (``rtl/trolleylink_logic.sv``, one a die, BITS = 16)
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ctl_clk
     - in
     - 500 MHz control clock, ``tx_clk2g`` divided by four
   * - por_n
     - in
     - power-on reset, active low, released through a synchroniser
   * - tx_clk2g
     - in
     - the die's 2 GHz TX clock
   * - tx_d8
     - out
     - 8 bits a lane for the transistor serialiser, on ``tx_clk2g``
   * - tx_swing, mode_long
     - out
     - driver swing code and mode, shared by every lane
   * - rx_d8, rx_clk2g, rx_word_clk
     - in
     - each lane's received byte, its 2 GHz clock and its 500 MHz word clock
   * - rx_trim, rx_cal, rx_delay, rx_reset
     - out
     - trim codes (6 bits a slicer), calibration, delay codes (7 bits a lane), divider reset
   * - reg_write, reg_addr, reg_wdata, reg_rdata
     - in, in, in, out
     - register port on ``ctl_clk``
   * - link_out, link_in
     - out, in
     - training state to and from the far die
   * - tx_word, rx_word, rx_word_valid
     - in, out, out
     - 32-bit user words of every lane on ``ctl_clk``

Registers
---------

Addresses count 32-bit registers on ``ctl_clk``, and read data follows the address by one clock.
Every field resets to 0 unless the table gives another value.

.. list-table::
   :header-rows: 1
   :widths: 12 18 55 15

   * - Address
     - Name
     - Fields
     - Reset
   * - 0x00
     - control
     - [0] ``mode_long``, [1] start training (write 1), [2] trim override, [3] delay override
     - ``mode_long`` 1
   * - 0x01
     - swing
     - [3:0] ``tx_swing``; a write that changes the mode loads ``SWING_LONG`` or ``SWING_SHORT``
     - 13 (``SWING_LONG``)
   * - 0x02
     - status
     - [11:0] status bits, [12] sequence ended, [13] done and clean, [14] calibration busy, [15]
       deskew busy, [19:16] stage, [23:20] ``link_in``, [27:24] ``link_out``
     - 0
   * - 0x03
     - training time
     - [15:0] word clocks to lock, [31:16] word clocks to done
     - 0
   * - 0x04, 0x05
     - calibration failures
     - one bit a slicer, slicer 4b + k of bit b
     - 0
   * - 0x06
     - bit faults
     - [15:0] bits with no window, [31:16] bits with errors at lock
     - 0
   * - 0x08 to 0x0B
     - delay codes
     - one byte a bit; reads give the codes in use, writes set the override
     - 0
   * - 0x10 to 0x1F
     - trims
     - one register a bit, one byte a slicer; reads give the codes in use, writes set the override
     - 0
   * - 0x20 to 0x27
     - error counts
     - 16 bits a bit; a write clears them all
     - 0

Training
--------

Training starts when power-on reset is released, and again when 1 is written to the start bit. The
stages run in order, each with its own budget and status bit, and training counts as done only when
the sequence has ended with every status bit clear (``doc/logic.rst``).

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Stage
     - Done when
     - Budget (word clocks)
     - Status bit
   * - clock present
     - every bit's word clock has given 3 edges
     - 16
     - 0
   * - divider reset
     - ``rx_reset`` sent, and 3 edges of every word clock seen again
     - 16
     - 1
   * - offset calibration
     - every slicer's trim found or failure flagged, with ``rx_cal`` asserted
     - 100
     - 2 (failure 3)
   * - far die sends PRBS7
     - ``link_in`` leaves the reset state
     - 2000
     - 8
   * - deskew
     - error counts taken at 39 delay codes, each bit's code set at the centre of its widest run
     - 1000
     - 4 (no window 5)
   * - lock
     - 16 words with no error at the chosen codes
     - 32 with the pipeline wait
     - 6 (errors 7)
   * - far die locked
     - ``link_in`` shows lock
     - 2000
     - 8
   * - word alignment
     - every bit slipped onto the alignment word, and all sixteen markers leave together
     - 200
     - 9 (marker 10)

The whole training must end within 2000 word clocks (4 us at 500 MHz) on either trace. The model
bench's training times at each corner are in the table of locked figures below. In the ``long``
case of the logic bench at tt, die A took 10 word clocks to see its clocks, 10 for the divider reset,
79 for calibration, 704 for deskew, 28 for lock, 5 waiting for the far die and 77 for word alignment.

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
     - 4.53
     - 7.00
     - 3.53
   * - offset before trim, worst (mV)
     - 34.8
     - 34.2
     - 31.0
   * - trim range, smaller side, worst slicer (mV)
     - 59.4
     - 65.8
     - 57.3
   * - largest step between neighbouring codes (mV)
     - 2.94
     - 3.04
     - 3.32
   * - steps against the code's order
     - 0
     - 0
     - 0
   * - gain untrimmed and at the largest trim used (V/V per UI)
     - 3.81, 3.24
     - 2.43, 2.15
     - 4.80, 3.81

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
