Slice logic
===========

The logic of each die (``rtl/trolleylink_logic.sv``) sends sixteen bits of words to the far die and
receives sixteen from it. On the transmit side it makes each bit's 32-bit word on the control clock
and serialises it 32:8 onto the die's 2 GHz TX clock for the transistor 8:1 serialiser. On the
receive side each bit has its own 2 GHz and 500 MHz clocks from its word divider, and its bytes go
through an 8:32 deserialiser with bit slip and a small asynchronous FIFO into the control clock. A
bring-up sequencer on the control clock trims the slicers' offsets, places each bit's window, and
aligns the words of all sixteen bits, before user words pass.

The RTL is synthesisable SystemVerilog, one module a file, and reads the same in Icarus, Verilator
and Yosys with read_slang. Constants that may still change with the lane runs (the swing codes, the
stage budgets and the fixed words) are kept in ``rtl/trolleylink_pkg.sv``.

Clocks and resets
-----------------

The control clock ``ctl_clk`` runs at 500 MHz from the die's own TX clocking, so it never stops when
the receive dividers are reset. It is ``tx_clk2g`` divided by four, and the serialiser takes each
word on the second 2 GHz edge after a toggle from the control side changes. The receive clocks of the
sixteen bits come from the far die and have no fixed phase to the control clock, and every crossing
goes through a two-flop synchroniser, a Gray-coded FIFO pointer, or a toggle with a value that has
been stable for two cycles (the bit slip). Each bit's FIFO is written on the far die's word clock and
read one word every control clock, with no rate matching, so the two dies' TX clocks must come from
one reference frequency: clocks from separate oscillators fill or empty the FIFO and set status bit 11.

``por_n`` resets the control logic asynchronously and is released through a two-flop synchroniser.
The deserialisers and FIFOs are held in reset from the start of training until the word clocks are
back after ``rx_reset``. ``rx_reset`` is a request of ``RESET_LENGTH`` (2) control clocks.

Bring-up
--------

Training starts on its own when power-on reset is released, and again when 1 is written to the
start bit of the control register. The stages run in order, and each has a time-out that sets its
own status bit and stops training. Calibration failure and a bit with no window are reported and
training goes on.

.. list-table::
   :header-rows: 1
   :widths: 18 50 16 16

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
     - error counts taken at 39 delay codes, each bit's code set
     - 1000
     - 4 (no window 5)
   * - lock
     - 16 words with no error at the chosen codes
     - 16 after the pipeline wait and the checker's latency (32 in all)
     - 6 (errors 7)
   * - far die locked
     - ``link_in`` shows lock
     - 2000
     - 8
   * - word alignment
     - every bit slipped onto the alignment word, and all sixteen markers leave together
     - 200, from the far die's lock
     - 9 (marker 10)

Bit 11 is set when a FIFO runs empty or full after calibration has started. Training counts as done
only when the sequence has ended and every status bit is clear. A time-out is never reported as a
training time.

Calibration searches the 6-bit trim of all 64 slicers together. With the integrator inputs tied to
vref, the majority of 32 decisions at code 0 sets the side bit to the opposite of the value the slicer
decides, because a clear side bit steers the trim to the pad side and raises the threshold of a slicer
that decides 1 (the offset bench measures this on the transistors). The five magnitude bits are then
tried from the MSB. Each is kept while the slicer still decides as
it did at code 0. A slicer that never flips ends at magnitude 31 and is flagged. Each word carries 8
decisions of each slicer, so a step takes 4 words plus 8 words for the pipeline after each code
change. ``offset_calibration`` takes these as the parameters ``SAMPLES`` and ``SETTLE``, which
default to 1 and 0 for a transistor bench that gives one decision at a time.

Deskew needs no lock. At each delay code it waits 8 word clocks for the receive pipeline, reseeds the
PRBS7 checkers and counts errors over 8 words. It first takes the 33 coarse codes 0, 4, ..., 124 and
127, and finds for each bit the widest error-free coarse run that touches neither end. It then steps
one code at a time, up to 3 codes, outward from both ends of that run until the first error, and sets
the bit's code to the centre. For example, a bit that is error-free from code 20 to 45 and from 60 to
90 gets code 75, and one that is error-free only from 0 to 30 and from 100 to 127 is flagged and
parked at 64. A band narrower than 4 codes, error-free or closed, can fall between coarse codes and
is then not seen.

The coarse step is small because the closed band of an integrating receiver is narrow. Its window
averages a whole UI, so a window that is off by most of half a UI still decides right, and on the
model at tt the long trace's closed band is 4 to 14 codes wide. A missed closed band merges two eyes
into one run whose centre falls into that band.
The PRBS7 checker counts a word of zeros as 32 errors, because the self-synchronising check would
pass a dead line.

Word alignment runs while the far die sends the alignment word ``0xC2CD789A``, whose 32 rotations
differ from each other in at least 14 bits. Each bit compares its received word with one rotation a
word clock, slips its word boundary by the rotation found in one step, and checks 4 words. When both
dies report alignment, each sends one marker word ``0xC8F5436C`` and then user data. The bits that
see the marker early hold their FIFO reads until the latest, so all sixteen markers leave on the same
control clock.

Handshake
---------

Each die shows its state to the far die on ``link_out``, and reads the far die's on ``link_in``
through a synchroniser, taking a value only when two samples agree. Both dies send PRBS7 until both
report lock, then the alignment word until both report alignment. A die past lock that sees the far
die drop back to PRBS7 or reset trains again.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - ``link_out[2:0]``
     - State
     - Sent
   * - 000
     - reset
     - nothing (the die is in reset)
   * - 001
     - PRBS7
     - PRBS7
   * - 011
     - locked
     - PRBS7
   * - 010
     - aligned
     - the alignment word, then one marker word
   * - 110
     - done
     - user words

``link_out[3]`` is set while training has failed.

Registers
---------

Addresses count 32-bit registers. Read data follows the address by one control clock.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Address
     - Name
     - Fields
   * - 0x00
     - control
     - [0] ``mode_long`` (reset 1), [1] start training (write 1), [2] trim override, [3] delay override
   * - 0x01
     - swing
     - [3:0] ``tx_swing``. A write that changes the mode loads ``SWING_LONG`` (13) or ``SWING_SHORT`` (15).
   * - 0x02
     - status
     - [11:0] status bits, [12] sequence ended, [13] done and clean, [14] calibration busy, [15]
       deskew busy, [19:16] stage, [23:20] ``link_in``, [27:24] ``link_out``
   * - 0x03
     - training time
     - [15:0] word clocks to lock, [31:16] word clocks to done, from the start of training
   * - 0x04, 0x05
     - calibration failures
     - one bit a slicer, slicer 4b + k of bit b
   * - 0x06
     - bit faults
     - [15:0] bits with no window, [31:16] bits with errors at lock
   * - 0x08 to 0x0B
     - delay codes
     - four bits a register, one byte each. Reads give the codes in use, writes set the override.
   * - 0x10 to 0x1F
     - trims
     - one bit a register, its four slicers one byte each. Reads give the codes in use, writes set
       the override.
   * - 0x20 to 0x27
     - error counts
     - two bits a register, 16 bits each. A write clears them all.

A short-trace run writes 0x2 to the control register (short mode and start), which also loads
``SWING_SHORT``, and reads the training time at 0x03 once bit 13 of the status register is set.

Benches
-------

``make logic`` runs ``benches/logic/logic.py``. It lints ``rtl/`` with Verilator ``-Wall``, runs a
self-checking Icarus bench of each module and a reset test of the top that fails on any unknown
output, and then closes the loops around the real-number model. The bench characterises the model at
tt with ``benches/model/characterise.py`` (schematic runs of the slicers, StrongARMs, transmitter,
channel and clock path) and runs the closed-loop cases on that one parameter file in ``tb_slice``,
the Verilator build of the slice bench with ``die_analog`` and the rest of ``model/``. ``make
verilator`` builds ``tb_slice`` before the bench runs, and the bench fails with every case counted
when it finds no binary for the current sources. The bench has no corner of its
own. Each run has two dies, each ``trolleylink_logic`` on its ``die_analog``, sending to each other
through the model's channel. ``--params FILE`` runs the cases on a parameter file made earlier.

The model takes the bench's settings per die. We give every slicer an input offset drawn from a fixed
seed (10 mV sigma, clipped at 30 mV, seeds 11 and 12), so calibration has work on every slicer. Every
bit gets its own skew, bit b of die A at 2b/32 UI and of die B at (2b + 1)/32 UI, so the 30 bits from
0 to 14 sweep the clock-to-data phase over 29/32 UI in steps of 2 ps, and bit 15 of each die sits a
UI after its bit 0. Each bit's divider restarts on its own 8 GHz cycle (``restart``), which gives the
bits of a die 10 to 13 different word-clock phases. Faults that the model has no setting for are put
between the model and the logic: a stopped bit holds its 2 GHz and word clocks low, and a scrambled
bit takes noise for data. The dividers are kept from restarting after ``rx_reset`` by a restart count
far beyond the budget.

A case that needs the whole bring-up shares a training with others where their checks are per bit or
come after it. The runs and their cases are below. In ``timeout_deskew`` and ``timeout_link`` the
models stop receiving once the fault is in place, so that the 1000 or 2000 word clocks of the budget
cost little. Die B of ``timeout_link`` never receives. A stopped word clock also sets status bit 11
(FIFO error) beside the time-out's own bit.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Run
     - What it does
     - Cases
   * - ``long``
     - trains the long trace, checks it, then sends ``rx_reset`` from die A, retrains to word alignment
       and scrambles bit 3 of die A there
     - ``long``, ``phase_sweep``, ``two_bits_ui_apart``, ``deskew_closed_start``, ``eye_centre_low``,
       ``eye_centre_high``, ``word_phases``, ``rx_reset_running``, ``timeout_align``
   * - ``short``
     - writes short mode on both dies and trains
     - ``short``
   * - ``reset_staggered``
     - die B leaves reset 300 word clocks after die A, and its model sees the forwarded clock from then on
     - ``reset_staggered``
   * - ``cal_beyond_trim``
     - slicer 22 of die A has 100 mV of offset, beyond the trim's 48 to 50 mV at tt, and bit 3 of die A
       then stops in lock
     - ``cal_beyond_trim``, ``timeout_lock``
   * - one run a case
     - the forwarded clock absent, 5 or 65 word clocks late, and the divider, calibration, deskew and
       link time-outs
     - ``clock_absent``, ``clock_late_within``, ``clock_late_retrain``, ``timeout_divider``,
       ``timeout_cal``, ``timeout_deskew``, ``timeout_link``

The checks read the logic through its register port and the model through its probes. A slicer's
residual offset is the input at which the model's decision turns over at its trained code, and it must
be within one trim step, the step from that code to the next. A bit's window must clear its threshold
on every decision of the lock stage by 30 % of the settled level (55 mV on the long trace at tt), which
a window near either edge of its error-free run does not. A bit's eye centres lie a
UI apart around its trained code, and one within 6 codes of code 0 or 127 counts as near that end.

Results
-------

The results below come from the ``logic`` bench of the clean-clone CI run, on the model with its
parameters from schematic runs at tt. Training times are those of good cases that ended with every status bit clear.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Case
     - What is checked
     - Result
   * - ``long``
     - both dies clean, every trim within a step (worst residual 1.94 mV), every window's margin, 64
       words equal to those sent on all 16 bits, both ways
     - pass, 914 (A) and 916 (B) word clocks
   * - ``short``
     - the same on the short trace (worst residual 1.88 mV)
     - pass, 915 (A) and 917 (B), margins 183 to 280 mV
   * - ``phase_sweep``
     - each of the 32 bits at its skew trained with a window, no lock error, its margin and its words
     - pass, margins 127 to 168 mV
   * - ``two_bits_ui_apart``
     - bits 0 and 15 of each die, a UI apart, carry their words
     - pass
   * - ``deskew_closed_start``
     - the bits whose measurement at code 0 saw errors trained on an interior eye
     - pass, 5 bits
   * - ``eye_centre_low``, ``eye_centre_high``
     - the bits with an eye centre within 6 codes of code 0 or 127 trained on an interior eye
     - pass, 9 and 5 bits
   * - ``word_phases``
     - each die's bits on at least 8 word-clock phases, words equal on all bits
     - pass, 12 and 15 phases
   * - ``rx_reset_running``
     - ``rx_reset`` of 2 control clocks with the word clocks stopped, the sequencer back in calibration
       within its budget, retraining to word alignment with every status bit clear
     - pass
   * - ``reset_staggered``
     - die B leaves reset 300 word clocks after die A, both clean, trims, margins and words
     - pass, 1210 (A) and 916 (B)
   * - ``cal_beyond_trim``
     - slicer 22 alone flagged at full trim, the other 63 within a step, status bit 3 set
     - pass
   * - ``clock_absent``, ``timeout_*``
     - each time-out fires within 12 word clocks of its budget with its own status bit, training not
       counted
     - pass
   * - ``clock_late_within``, ``clock_late_retrain``
     - a clock 5 word clocks late passes clock present, divider reset and calibration clean; one 65
       late times out and passes them after a restart
     - pass

The run reported ``failures = 0`` and ``cases = 34``, counting the lint and the 13 Icarus benches.
The short trace runs at the register default ``SWING_SHORT`` 15 with vref 0.23 V, which the model
bench finds open at tt with a window of 0.696 UI, so the ``short`` case is no longer a listed miss.

In the ``long`` case die A took 10 word clocks to see its clocks, 10 for the divider reset, 79 for
calibration, 704 for deskew, 28 for lock, 5 waiting for the far die's lock and 77 for word alignment.
The ``reset_staggered`` time of die A includes the 300 word clocks it waited for die B.

The whole bench took 482 CPU s in that run. The slice runs took 203 CPU s of it, two at a time, and
the characterisation at tt, the lint and the Icarus benches the rest. The ``long`` run took 83 CPU s,
``reset_staggered`` 46, ``short`` 41 and ``cal_beyond_trim`` 19, and each of the others under 4. The
bench runs its own characterisation at tt and takes nothing from the model bench, and ``tb_slice`` is
built by ``make verilator`` before any bench runs.

``make logic-synth`` reads ``rtl/`` with Yosys and read_slang and synthesises it for Yosys's generic
cells, with no error. The ASAP7 OpenROAD flow has not been run on it yet.
