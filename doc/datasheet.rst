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
from the model. The run that made each one is named with its table. The tables come from the
clean-clone CI run of commit 039600e (``make test``, which runs ``signoff run
signoff/trolleylink.toml``), and the few figures from design-time runs outside CI say so where they
stand.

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
     - offset trim code of slicer K: trimK_5 is the side, trimK_4 to trimK_0 the magnitude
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

The delay and trim codes hold at the temperature and supply at which training ran. The receive clock
path's insertion delay moves each bit's windows against its data as the die's temperature and supply
move, so codes held across the temperature range give bit errors and a word slip. Repeat training, by
writing 1 to the start bit, after the die's temperature or supply has moved.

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
case of the logic bench at tt, die A reached lock after 831 word clocks and was done after 914, and
die B after 916 (``logic``, the same CI run). ``doc/logic.rst`` splits such a training into its
stages.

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
     - 264.2
   * - pad rise and fall, 20 to 80 % (ps)
     - 7.6, 9.9
     - 9.8, 11.9
     - 6.3, 8.5
   * - clock pad duty error (ps)
     - -0.35
     - 0.00
     - -0.10
   * - worst data-to-clock skew (ps)
     - -0.41
     - 0.27
     - -0.18
   * - worst tx_mux4 input margin to its window (ps)
     - 79.6
     - 84.1
     - 76.4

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
     - 3.93, 3.94
     - 2.63, 2.65
     - 5.01, 5.00
   * - window-end common mode, long and short (mV)
     - 149.3, 148.5
     - 132.9, 130.8
     - 160.5, 159.8
   * - pair headroom at 10 mV input, long and short (mV)
     - 107.5, 205.8
     - 57.7, 156.9
     - 125.8, 223.5
   * - slowest StrongARM output after its clock, long (UI)
     - 0.53
     - 0.73
     - 0.42
   * - input load per slicer (fF)
     - 4.20
     - 3.91
     - 4.76

The input pair's headroom also holds at ff with 110 C and 0.665 V (33.2 mV in the long mode, bench
``rx_integrator``, schematic), a crossing that the locked corners leave out
(``doc/crossed_corners.rst``).

The retimer (bench ``retimer``) keeps at least 64.2 ps of setup and hold at every rank at tt, 58.5 ps
at ss and 68.0 ps at ff, in the bench's own runs on the schematic. Its eighteen flops are one cell,
``rx_flop``, a pass-gate master and slave with no keepers, so they hold a bit only while ph0, ph2 and
c2 run. When rx_reset or a missing forwarded clock stops those clocks, rx_d8 is not held, and the
word clock that would sample it is stopped as well. The word divider's three flops
(``rx_reset_flop``) are static, because its reset must hold c2 and the word clock.

Offset trim and calibration
---------------------------

The offset trim of each slicer moves its threshold by plus or minus magnitude steps. Each magnitude bit
switches a source into one integrator drain and a sink from the other, and the side bit (trimK_5) chooses
the drains. A clear bit draws nothing, so codes 0 and 32 are both untrimmed and the two sides meet there
under any mismatch of the units. With the inputs tied (cal high), a slicer that decides 1 is moved toward
0 by codes with trimK_5 low. The logic searches the code with the integrator's pad-side input tied to
Vref ahead of the pad's pass gate, so calibration sees the gate that data passes
(``rtl/offset_calibration.sv``, ``cells/rx_integrator.sch``).

From bench ``offset`` (schematic, 16 named mismatch seeds of 10 mV sigma on one device of every matched
pair and the named case ``side_gap``, four slicers each, the trim found by the logic's calibration
module with one vote a step and one window dropped after each code change, clean-clone CI run of
commit 039600e), run at each mode's own Vref. The residual is measured at the chosen code and judged
at the far end of its bracket. The offset before trim is each slicer's threshold at code 0 under its
mismatch, and the side change its threshold at code 0 less that at code 32. The range, step and order
rows come from searches and a sweep that run before any mismatch is applied. Each cell gives the long mode (0.08 V), then the short mode (0.23 V):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - residual offset after trim, worst (mV)
     - 3.97, 3.98
     - 3.13, 3.73
     - 3.32, 3.35
   * - offset before trim, worst (mV)
     - 26.3, 26.5
     - 30.0, 29.9
     - 25.4, 25.4
   * - side change under mismatch, worst (mV)
     - 0.18, 0.18
     - 0.16, 0.14
     - 0.10, 0.10
   * - trim range, smaller side, worst slicer, no mismatch (mV)
     - 56.4, 55.7
     - 66.2, 63.6
     - 51.8, 51.7
   * - largest step between neighbouring codes, no mismatch (mV)
     - 2.86, 3.12
     - 3.15, 3.48
     - 2.93, 3.04
   * - steps against the code's order, no mismatch
     - 0, 0
     - 0, 0
     - 0, 0
   * - tied against driven threshold with no mismatch, worst slicer (mV)
     - 0.16, 0.21
     - 0.10, 0.15
     - 0.12, 0.15
   * - gain untrimmed and at the largest trim used, long mode (V/V per UI)
     - 3.83, 3.12
     - 2.56, 2.15
     - 4.71, 3.84

The named case ``side_gap`` is a draw whose slicer 2 the earlier trim, with a sign unit of 32 fine fins
set against the five magnitude units, left 10.67 mV off at ss. Its slicer 2 now ends within 1.7 mV at
every corner. The case's two values on the sign unit have no device in the cell as drawn now.

Each trim line's copy of the tail current passes a device like the input pair's with its gate at
Vref (``cells/rx_bias.sch``), so the trim loses the same headroom as the tail in short mode and its
range and steps hold in both modes. The tied-against-driven figure is each slicer's threshold with
its inputs tied for calibration less its threshold with the pad driven, with no mismatch, referred to
the pad (project row ``review_m2_cal_path``, at most 0.5 mV).

Clock path
----------

From bench ``delay`` (schematic, clock pad from ``tx_clock`` through each mode's clock trace at the
mode's register swing code, 13 long and 15 short, clock receiver with its spine and fifteen more
delay-line inputs, delay line, and the gates of divider2 on its output). The line is swept over 68
codes that see every carry in the long mode. The receiver runs and the quadrature runs of the whole
receiver, at codes 0 and 124, are made in both modes, and the short mode's half periods over every
code are the long sweep's, moved by the difference of the two modes' receivers and the line's gain
on it (``make delay-decomposition`` holds them within 0.043 ps of a sweep in the short mode at ss).
The forwarded clock's line is terminated in both modes. The sweep reads each code's half periods
just after its step. In a design-time run at ss in the long mode, from code 123 to 127, the first low
time read 62.585 ps against 62.750 ps settled, 0.17 ps nearer a UI. The settled runs at codes 0 and 124 bound
the ends of the line, and the codes between are not rerun settled, since one more clean edge a code
costs about 45 CPU s a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - largest step (ps)
     - 1.44
     - 2.06
     - 1.24
   * - range (ps)
     - 164.5
     - 217.1
     - 131.5
   * - reversals
     - 0
     - 0
     - 0
   * - 8 GHz duty error over the codes, long and short (ps)
     - 0.59, 0.51
     - 0.34, 0.61
     - 0.64, 0.25
   * - quadrature error, long and short (ps)
     - 0.97, 0.94
     - 0.56, 0.85
     - 0.98, 0.58
   * - receiver's ck8 high and low, long (ps)
     - 63.12, 61.88
     - 62.77, 62.23
     - 63.29, 61.71
   * - receiver's ck8 high and low, short (ps)
     - 63.03, 61.96
     - 63.29, 61.71
     - 62.81, 62.19
   * - rising against falling step (%)
     - 4.6
     - 7.5
     - 4.2

Lane on the long trace
----------------------

From bench ``lane_long`` (schematic, PRBS7 over the long trace with both neighbours switching,
mismatch seed ``lane``, on the codes that the logic chose on the model at the same corner). Each
slicer's eye is taken about its own StrongARM threshold, measured at the corner with the lane's seed
and the mode's window-end common mode, and eye height is twice the smaller half-eye of the worst
slicer. Each slicer's residual is the middle of its lowest one and highest zero at the integrator
output against that threshold, referred to the pad through the slicer's own measured transfer and
its trim's ratio and shift (project rows ``review_m6_residual_long`` and ``review_m6_residual_short``,
at most 8 mV):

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
     - 136, 127
     - 128, 127
     - 136, 127
   * - eye height, worst slicer (mV)
     - 210.444
     - 130.249
     - 241.969
   * - eye opening and half-eyes of the same slicer (mV)
     - 256.3; 105.2, 151.1
     - 141.7; 65.1, 76.5
     - 339.4; 121.0, 218.4
   * - worst slicer's residual at the pad, transistors (mV)
     - 2.42 (slicer 1)
     - 3.44 (slicer 3)
     - 6.24 (slicer 2)
   * - the same in the model (mV)
     - 3.87
     - 5.41
     - 4.23
   * - energy (pJ/bit)
     - 0.2822
     - 0.2223
     - 0.3427
   * - pad-to-decision latency (UI)
     - 1.657
     - 1.887
     - 1.493
   * - model eye against the transistors' (%)
     - 7.52
     - 7.19
     - 3.54
   * - delay code, trim codes
     - 90; 0, 34, 17, 3
     - 16; 0, 33, 16, 2
     - 47; 0, 34, 18, 4


Lane on the short trace
-----------------------

From bench ``lane_short`` (schematic, the same netlist and script as ``lane_long`` with the mode
register cleared, the short mode's swing code, the 0.5 mm trace and its Vref, mismatch seed ``lane``,
on the codes that the logic chose on the model for the short trace at the same corner):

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
     - 283.487
     - 173.028
     - 265.796
   * - eye opening and half-eyes of the same slicer (mV)
     - 422.5; 141.7, 280.8
     - 219.3; 86.5, 132.8
     - 502.3; 132.9, 369.4
   * - worst slicer's residual at the pad, transistors (mV)
     - 12.38 (slicer 2)
     - 5.70 (slicer 2)
     - 25.82 (slicer 2)
   * - the same in the model (mV)
     - 13.86
     - 9.06
     - 13.72
   * - energy (pJ/bit)
     - 0.2554
     - 0.2072
     - 0.3211
   * - pad-to-decision latency (UI)
     - 1.635
     - 1.856
     - 1.510
   * - model eye against the transistors' (%)
     - 1.49
     - 14.89
     - 9.72
   * - delay code, trim codes
     - 50; 0, 34, 17, 3
     - 24; 0, 33, 16, 2
     - 56; 0, 34, 18, 4

The short lane also runs at ss with -20 C, where the pad's input switch is weakest (project rows
``review_h2_errors_short_cold`` and ``review_h2_positions_short_cold``). In the same CI run it
carried 136 bits over 127 PRBS7 positions with no error, on delay code 48 and trims 0, 34, 19 and 3
trained on the model at that crossing, with an eye of 178.5 mV (opening 340.8 mV, half-eyes 89.3 and
251.5 mV), 0.1995 pJ/bit and the model's eye 1.99 % from the transistors' (bench ``lane_short``,
schematic, 652 CPU s).

A test (``tests/test_lane_modes.py``) builds both lane decks without simulating them and checks that
they include the same netlist files and differ only in the mode register, the swing code, the
channel with its neighbours' far-end load, and Vref.

Energy
------

Energy is charged to one bit of the lane, with the forwarded clock's TX and the receive clock path
counted whole against the one bit (benches ``lane_long`` and ``lane_short``, schematic, pJ/bit). The
forwarded clock's line is terminated in both modes, so the short trace's clock TX draws the
termination's current too, 0.041 pJ/bit more at tt than with the line open:

.. list-table::
   :header-rows: 1

   * - Trace, corner
     - data TX
     - clock TX
     - slicers and retimer
     - clock path
     - total
   * - long, tt
     - 0.0883
     - 0.0950
     - 0.0230
     - 0.0759
     - 0.2822
   * - long, ss
     - 0.0693
     - 0.0747
     - 0.0198
     - 0.0585
     - 0.2223
   * - long, ff
     - 0.1147
     - 0.1222
     - 0.0261
     - 0.0798
     - 0.3427
   * - short, tt
     - 0.0475
     - 0.1153
     - 0.0232
     - 0.0693
     - 0.2554
   * - short, ss
     - 0.0396
     - 0.0885
     - 0.0196
     - 0.0595
     - 0.2072
   * - short, ff
     - 0.0579
     - 0.1547
     - 0.0269
     - 0.0816
     - 0.3211

Short trace at the top swing code
---------------------------------

The unterminated line is checked at the swing code's top value (15, the short mode's register
default) by bench ``pad_short`` (schematic, ``tx_driver`` with its pre-driver through the 0.5 mm trace
into the receiver with its termination off and four slicers on the pad, long runs and lone bits):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - ss at -20 C
   * - overshoot over the settled high level (%)
     - at most 10
     - 1.461
     - 1.486
     - 1.393
     - 1.615
   * - highest point above vdd (mV)
     - at most 100
     - -240.8
     - -217.3
     - -253.0
     - -261.5
   * - lowest point below ground (mV)
     - at most 100
     - 66.85
     - 53.50
     - 77.58
     - 59.83
   * - settled high level at the TX pad (mV)
     - 
     - 451.8
     - 439.7
     - 474.3
     - 396.4
   * - settled high level at the RX pad (mV)
     - 
     - 451.7
     - 440.2
     - 474.3
     - 396.4
   * - CPU s
     - 
     - 52.6
     - 49.9
     - 50.9
     - 48.1

The lowest point is always the input pair's gate, which the sampling switch kicks below the pad's own
low level. Both pads stay within a few millivolts of ground.

Training and windows
--------------------

From bench ``model`` (model of the 16-bit slice, two dies with their logic, parameters from schematic
runs at the same corner, no mismatch, 1 mV rms input noise and 1 ps rms jitter on each window edge).
The model applies each slicer's transfer, held from -150 to +150 mV in the long mode and from -250 to
+250 mV in the short mode, to the pad sample by sample over the aperture, and judges each window at
the integrator's output (``model/README.md``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - window width at 1e-12, long trace (UI)
     - 0.6400
     - 0.5840
     - 0.7200
   * - window width at 1e-12, short trace (UI)
     - 0.6800
     - 0.5840
     - 0.7360
   * - training, long trace (word clocks)
     - 900
     - 903
     - 897
   * - training, short trace (word clocks)
     - 900
     - 902
     - 899

The logic bench (``logic``, on the model at tt) ran 34 cases with 0 failures
(``doc/logic.rst``).

Locked figures
--------------

Every row of the specification, with its figure at each corner in the same CI run. A row that holds
at one corner only reports the others. The short trace's rows are those of ``lane_short`` and of the
model's short-trace window and training. The ``lane_long``, ``lane_short``, ``offset`` and ``delay``
figures come from the schematic, the ``model`` and ``logic`` figures from the model on parameters
from schematic runs, and the ``flow`` rows are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Row
     - Figure (bench)
     - Limit
     - tt
     - ss
     - ff
   * - ``prbs_long_typical``
     - errors (``lane_long``)
     - at most 0
     - 0
     - 0 (reported)
     - 0 (reported)
   * - ``prbs_long_bits_typical``
     - bits (``lane_long``)
     - at least 127
     - 136
     - 128 (reported)
     - 136 (reported)
   * - ``prbs_long``
     - errors (``lane_long``)
     - at most 0
     - 0
     - 0
     - 0
   * - ``prbs_long_bits``
     - bits (``lane_long``)
     - at least 127
     - 136
     - 128
     - 136
   * - ``prbs_short``
     - errors (``lane_short``)
     - at most 0
     - 0
     - 0
     - 0
   * - ``prbs_short_bits``
     - bits (``lane_short``)
     - at least 127
     - 128
     - 136
     - 136
   * - ``eye_height``
     - eye_mv (``lane_long``)
     - at least 30
     - 210.444
     - 130.249
     - 241.969
   * - ``window_long``
     - window_long_ui (``model``)
     - at least 0.35
     - 0.6400
     - 0.5840
     - 0.7200
   * - ``window_short``
     - window_short_ui (``model``)
     - at least 0.35
     - 0.6800
     - 0.5840
     - 0.7360
   * - ``offset_residual``
     - residual_mv (``offset``)
     - at most 8
     - 3.984
     - 3.730
     - 3.354
   * - ``offset_samples``
     - samples (``offset``)
     - at least 16
     - 17
     - 17
     - 17
   * - ``offset_untrimmed``
     - untrimmed_mv (``offset``)
     - (stretch)
     - 26.534
     - 29.978
     - 25.422
   * - ``delay_step``
     - step_ps (``delay``)
     - at most 3
     - 1.439 (reported)
     - 2.055
     - 1.238 (reported)
   * - ``delay_reversals``
     - reversals (``delay``)
     - at most 0
     - 0
     - 0
     - 0
   * - ``delay_range``
     - range_ps (``delay``)
     - at least 70
     - 164.5 (reported)
     - 217.1 (reported)
     - 131.5
   * - ``energy_long``
     - energy_pj (``lane_long``)
     - at most 0.9
     - 0.2822
     - 0.2223 (reported)
     - 0.3427 (reported)
   * - ``energy_short``
     - energy_pj (``lane_short``)
     - at most 0.9
     - 0.2554
     - 0.2072 (reported)
     - 0.3211 (reported)
   * - ``training_long``
     - training_long_cycles (``model``)
     - at most 2000
     - 900
     - 903
     - 897
   * - ``training_short``
     - training_short_cycles (``model``)
     - at most 2000
     - 900
     - 902
     - 899
   * - ``model_agreement``
     - eye_error_pct (``lane_long``)
     - at most 20
     - 7.52
     - 7.19
     - 3.54
   * - ``latency``
     - latency_ui (``lane_long``)
     - at most 1.8 (stretch)
     - 1.657
     - 1.887 (missed)
     - 1.493
   * - ``logic_failures``
     - failures (``logic``)
     - at most 0
     - 0
     - 
     - 
   * - ``logic_cases``
     - cases (``logic``)
     - at least 4
     - 34
     - 
     - 
   * - ``flow_setup_slow``
     - setup_slow_ns (``flow``)
     - at least 0
     - not built
     - 
     - 
   * - ``flow_hold_slow``
     - hold_slow_ns (``flow``)
     - at least 0
     - not built
     - 
     - 
   * - ``flow_setup_fast``
     - setup_fast_ns (``flow``)
     - at least 0
     - not built
     - 
     - 
   * - ``flow_hold_fast``
     - hold_fast_ns (``flow``)
     - at least 0
     - not built
     - 
     - 
   * - ``flow_derate``
     - derate_pct (``flow``)
     - at least 5
     - not built
     - 
     - 
   * - ``flow_violations``
     - route_violations (``flow``)
     - at most 0
     - not built
     - 
     - 

Margins
-------

The bathtubs of both traces at tt come from ``make bathtub`` (the model at tt, parameters from
schematic runs): the estimated BER against the window's offset from its trained position, with 1 mV
rms input noise and 1 ps rms jitter on each window edge.

.. image:: figures/bathtub_tt.png

The wire loads of the schematic stand in for routing, at 0.15 fF on each local net.
``doc/wire_loads.rst`` has every margin at tt, ss and ff with the slicer's nets and then every net at
twice that load (``make wireload``, schematic and the model on parameters from those runs). The study
ran on the trim with a sign unit and has not been rerun. With the slicer's nets doubled every binding
row held, and only the latency stretch row missed at ss (1.884 UI). With every net doubled the rows
below miss, and none of them is set by the slicer's cells:

.. list-table::
   :header-rows: 1

   * - Row
     - 1x
     - All nets 2x
     - Block that sets it
   * - ``delay_step`` at ss (at most 3 ps)
     - 2.057 ps
     - 3.06 ps
     - ``delay_cell``
   * - ``review_r4_duty`` at ss (at most 1 ps)
     - 0.516 ps
     - 2.008 ps
     - the delay line
   * - ``review_r4_quadrature`` at ss (at most 2 ps)
     - 0.772 ps
     - 2.48 ps
     - ``divider2`` passes the line's duty error on
   * - ``review_r2_order`` at ss (0 errors)
     - 0
     - 7 of 128
     - ``tx_mux2`` into ``tx_retime`` on c4_1
   * - model rows at ss
     - met
     - no value
     - the model's clock-path extraction searches one UI
   * - offset rows at tt
     - met
     - no value
     - the offset bench's slope at a trimmed code

.. image:: figures/wire_loads.png

Planted faults
--------------

Three slips that a designer could make are kept as patches in ``tests/faults/``, and sign-off applies
each to a copy of the project and reruns the row that must catch it (``doc/faults.rst``). Each circuit
fault is aimed at a row of its own at the one corner where it shows. The fourth, in the layout,
waits for the logic's layout.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``tx_bleed_unconnected``
     - the pad bleed's lower pin carries the pad's label
     - ``fault_window_short_slow``, ``window_short`` at ss alone (model bench)
   * - ``retimer_align_on_ph0``
     - the retimer's second rank left on ph0
     - ``fault_retimer_words_typical``, ``review_r1_words`` at tt alone (retimer bench)
   * - ``calibration_never_fails``
     - ``begin`` and ``end`` left out around a branch of ``offset_calibration``
     - ``logic_failures`` (logic bench)

Not met
-------

Everything that is not met stands in ``signoff/pending`` with its reason. In short:

- The logic has not been through the ASAP7 OpenROAD flow, so the six ``flow_*`` rows and the layout
  fault are open.
- The short trace's worst slicer residual reads 12.38, 5.70 and 25.82 mV at tt, ss and ff (project
  row ``review_m6_residual_short``, at most 8 mV), so the row misses at tt and ff. Slicer 2, on the
  largest trim magnitude, is the worst at every corner. The model's trim table is one set a mode with
  each code measured on one slicer, so the logic trains slicer 2 on another slicer's bit 4. At ff every
  slicer reads -6.0 to -25.8 mV, the untrimmed one too, and the short pad's lone ones arrive much
  weaker than its lone zeros, with half-eyes of 132.9 and 369.4 mV
  (``doc/attempts/lane_residual_short.rst``).
  The long trace's residual is met at every corner.
- The latency row, a stretch row of at most 1.8 UI that gates nothing, judges the long trace, which
  reads 1.887 UI at ss, where deskew chose delay code 16. On the trim with a sign unit it read
  1.797 UI at ss on delay code 86. The short trace reads 1.856 UI at ss.
- The done-and-clean rule of the logic has no case of its own yet, and the short trace's training
  count starts at the start-bit write (``doc/design_review.rst``).
- With one long swing code at every corner the driver's pull-up resistance is 41.8, 56.5 and 31.3 ohm
  at tt, ss and ff (``benches/tx/tx_driver_bench.sp``, schematic, design-time runs outside CI),
  outside the plan's 50 ohm within 15 % at tt and ff, while both lanes carry PRBS7 with no error at
  every corner.
- With every wire load doubled, four rows miss at ss (above), and neither the delay line nor the
  serialiser's retime stage is mended for it yet.

The driver carries a 1.5 kohm bleed from its pad to ground. On the short trace it keeps the
unterminated pad's pull-up in conduction, which lifted the short trace's window at ss from 0.280 to
0.616 UI on the model (``doc/attempts/window_short.rst``). It draws about 0.3 mA while the short
trace's pad is high, and the short lane's data TX energy above includes it.
