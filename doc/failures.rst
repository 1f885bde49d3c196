Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Channel
-------

**FEXT stuck near -29 dB.** With the mutual capacitance at half the mutual inductance ratio, far-end
crosstalk never reached -26 dB, even at Lm/L = 0.5. The interposer lines are RC-like at 8 GHz, and
the inductive and capacitive terms cancel near a ratio of 0.6. The coupling was made capacitive
(Cm/C three times Lm/L), as for thick, closely spaced lines.

**Victim lost 3.08 dB.** The RLGC values were first tuned on an isolated line, but the coupled victim
leaks power into its neighbours. The resistance is now tuned on the victim, and the uncoupled clock
copy reads 2.92 dB.

**Pulse check off by 0.4 %.** The inverse FFT of the ladder's S21 was cut at 200 GHz, which is too low
for the three-section short ladder. The .ac sweep now runs to 500 GHz.

Transmitter
-----------

**Clock pad duty error of -10 ps.** The source-follower pull-up started its edge later than the
pull-down, and small pre-drivers made it worse. The pre-drivers were sized for a fan-out of 4 to 6,
each side was skewed against its own late edge, and the tx_mux4 output inverter was balanced. The
duty error is now under 0.5 ps.

**tx_mux4 delay moved with the data by up to 15 ps at ss.** Three-device stacks on a shared node held
charge from earlier bits, which the clock copy with its tied inputs never sees. The mux now decodes
each window from the phases and drives pass gates from input inverters, in the data path and in the
clock copy alike.

**tx_mux2 glitched, with 47 ps clock to output.** The second bit's latch opened on the same edge that
selected it, so the output first showed the previous frame's bit. That latch is now clocked from the
select inputs, so it is open only while it is not selected.

**tx_mux2 delay moved with history.** The tri-state select kept charge on internal nodes and left
19 ps of retime hold at tt. A pass-gate select driven by inverters replaced it, with an output delay
that puts the change 20 to 40 ps after c2 at every corner.

**Stage 3 could not be wired like stages 0 to 2.** Its new bit reached the output about 1 UI after c2,
just when its retiming flop samples. Stage 3 selects on c2 instead and presents both bits 4 UI later.

**Serialiser bench operating point NaN at ss and -20 C.** The bench started with its supplies at
full voltage, and at the cold slow crossing the operating point of the serialiser's latches did not
converge. The supplies, the swing code and the RTL bits now rise from 0 V over 50 ps, before the first
clock edge, as in the retimer bench and the lane. The figures at tt did not move.

**Serialiser bench on a swing code per corner.** The bench still chose the long swing code by
corner (11, 15 and 9), the code nearest 50 ohm at each, which a chip that does not know its corner
can't do. It now reads the long mode's register default from ``rtl/trolleylink_pkg.sv``, as the lane
and the model do, and runs code 13 at every corner. Its rows hold there. The driver's resistance at
that one code misses 50 ohm within 15 % at tt and ff, which ``signoff/pending`` carries.

**Short trace window 0.280 UI at ss.** The open pad is charged by source followers, whose current
falls off exponentially near their cut-off, so the pad crept up for many UI and a lone one reached
only three quarters of a long run's level. Neither vref, the swing code, slvt followers nor wider
followers moved that ratio. A 1.5 kohm bleed from the pad to vss in the driver now ends the creep,
and the model gives 0.688, 0.616 and 0.712 UI at tt, ss and ff (``doc/attempts/window_short.rst``).

**Serialiser bench at 60 to 80 CPU s a corner.** Its four phases and two 2 GHz clocks were pulse
sources and its eight RTL bits PWL sources, and ngspice restarts at first order with a tenth of its
step at every corner of either. They are now B sources of the same shapes, which set no breakpoints,
and the bench saves only the nodes it probes. At ss and -20 C the deck took 4749 time points and
17338 iterations against 5716 and 20391, and 77.5 CPU s against 96.2 with both decks side by side.
Run side by side with the bench as it was, it took 59.7 CPU s against 67.5 at tt and 69.0 against
76.5 at ff. Every timing figure moved by at most 0.2 ps, and the judged window margin by at most 0.05 ps
(79.60, 84.10, 76.36 and 83.56 ps at tt, ss, ff and ss at -20 C, against 79.58, 84.07, 76.31 and
83.52), with 128 bits in order at each. Against a run at ff with a 1 ps largest step the old bench
was off by up to 0.25 ps and the new one by up to 0.26 ps.

Receiver slicers
----------------

**Integrator kept charging after its window.** With the tail switched in series with the window, the
common node held charge and fed it to the capacitors from the next bit, so at ss the window-end common
mode was half its settled value. The tail now runs all the time and the window is made at the pair's
drains, which are steered to the capacitors during the window and dumped to ground otherwise.

**Operating point failed with NaN or "timestep too small".** Bench devices without junction areas,
deep-off rvt nodes in the static logic and floating hold nodes were the cause. The logic moved to lvt
and slvt devices, bench devices got junction areas, and the block benches give every node a 10 Gohm
shunt. The lane avoids the problem by ramping its supplies from 0 V.

**Sampled bias amplifier sat 35 mV low.** Its control node leaked through the off pair. The replica's
output is now held on a sample-and-hold that feeds a continuous amplifier.

**Bias amplifier gain of about 3.** Its output sat near the pair's source. A stacked lvt pair with a
stacked mirror, a sink sized to the mirror's gate voltage and a 2 Mohm resistor that puts the held
node at its target at the operating point gave the loop its gain.

**Bias loop rang.** A diode device one sixth of the tail raised the loop gain six times. The diode now
equals one tail, with 75 fF of compensation.

**Long-mode pair out of saturation at ss.** With vref at 0.1 V the slvt pair had too little headroom.
The pair was made lvt with 32 fins, with 12-fin switches and a window-end target of 0.2 vdd.

**Trim range of +200/-40 mV and a reversed step.** Trim units with their gates at vref took tail
current, and gate coupling through 1-fin pull-downs made code +16 smaller than +15. The trim is now a
set of binary slices of the tail, steered to the common node at code 0 and to one drain otherwise, so
the common mode does not move with the code.

**StrongARM offset over 5 mV.** Unequal set and reset inverters, sized to balance the q edges, unbalanced
the latch. The inverters are equal again, and an rvt pull-up speeds the rising q.

**A 20 mohm resistor.** "20M" in SPICE is 20 milliohm. Megohms are written "meg".

**Trim transfer broke at its top codes.** The trim units were slices of the pair's 60-fin tail, so a
large code left the pair little current: steps of 2.7 to 4.2 mV at the carry from 15 to 16 and no
balance at all at code 31. The trim is now its own cell, rx_trim, which adds a source current to one
drain and a sink current to the other. The pair keeps its whole tail at every code.

**Bias start-up of 5.5 ns.** The control node started at 0 V and slewed at about 0.14 V/ns through the
sink's dead zone before any tail current flowed, and the loop then rang for 3 ns. While the reset
request is high, control is now preset from a copy of the sink and held is tied to the target. Chold is
1 fF, so held follows the replica within a cycle, and Ccontrol is 50 fF. The window-end common mode is
within 10 mV of its settled value 0.6 to 1.3 ns after the request ends.

**Common mode 12 mV high with the smaller hold cap.** The sample node is emptied during the copy's reset
and takes a share of held for 1 UI of every cycle, and the amplifier regulates the mean of held. With
1 fF that share grew fourfold. The target is now 0.177 of vdd, and Rstart is 10 Mohm so that it leaks no
more a cycle than before.

**Bias loop rang at ff through the trim bias.** 20 fF on the trim bias lines gave the replica's trim
currents a lag of about 0.3 ns behind the tail. The caps are gone and the trim mirrors run at more
current.

**Operating point moved with the corner.** The replica was drawn by hand and had neither the input
transmission gates nor the trim network. The replica is now an rx_integrator with its rx_trim at code 0,
and the loop holds the mean of both of its outputs, because the trim at code 0 is not symmetric.

**Trim carries short by half a step.** With the sign applied by a second row of switches after the bit
switches, each unit's drain voltage followed the total current through the swap switch. Each bit's
current now goes straight to a drain.

**Trim carries up to a step too large or too small.** A switched node between a unit and the drains
carries a fixed charge from drain to drain on every change of its bit (its wire load and the smallest
switches), about 0.4 to 2 mV a bit on top of its binary weight. The units now sit on the drains and are
switched in their sources, and their header and footer devices scale with their current, because a 1 mV
drop moves a unit in weak inversion by 3 %.

**Integrator gain down 12 % with the trim.** A sink on a drain that starts the window at 0 V delivers
only about 30 % of its current, so the trim added net current to the caps and the loop took it from the
pair. The sinks now run at three times the current of the sources, and bits 2 to 4 and the sign unit
run on coarse lines at four times the current a fin, which keeps the drains light.

**Common mode 11 mV low at ss.** The bias amplifier has little gain, so its offset follows the
difference between control and the mirror's gate. The stronger trim sinks raised the tail current and
control with it. Nsink is 12 fins, which puts control near the mirror's gate again.

**Trim bench: first window after a code change off by up to 10 mV.** The bench spends one window after
every change. Its Newton step with the slope of the code before diverged at the start of the second
side, where the gain is twice as large, so it takes secant steps.

**ngspice vectors.** ``vector(n)`` holds 0 to n-1, not zeros, and a missing vector in an ``if`` is only a
warning. The benches start from ``0 * vector(n)`` and print an error line where a search fails.

**Pad pass device high at the high level.** At ss, 0.665 V and -20 C the 4-fin NMOS passed 1.41 kohm at
0 V and 5.29 kohm at 0.4 V. A 4-fin PMOS beside it gives 1.41 to 2.08 kohm, and a matching
transmission gate, always on, feeds vref to the other input.

**Long-mode pair out of saturation at ff, 110 C and 0.665 V.** At this crossing, which the locked
corners leave out, the pair kept -8.1 mV over its Vdsat at the window end (long mode, 10 mV input).
Hot and fast, the lvt pair's threshold was about 235 mV, so the common node sat only 300 mV above
ground, while the bias loop still held the window-end common mode at 151 mV and the fuller drain
rose to 183 mV. The pair is now rvt, whose threshold is about 55 mV higher and lifts the common node
by as much. Its 48 fins, up from 32, run it deeper in weak inversion and give about 15 mV of that
lift back to the tail, which has the least room in short mode at ss and -20 C. There a shortened copy
of the bench gave the tail 12 mV over its Vdsat with 32 rvt fins, and the bench gives 25.8 mV with 48.
The pair's margin at the crossing is now 36.7 mV, and the window-end common mode moved by at most
3 mV at tt, ss, ff and the four crossings.

**Trim range under 50 mV at ff on the rvt pair.** The rvt pair raised the integrator's gain by 7 to 9 %,
which shrinks the trim's range at the pad by as much. The offset bench at ff then gave 47.7 mV on its
worst slicer and side, against 53.0 mV on the lvt pair. Slicer 2 was short at every corner, 3.5 mV
below slicer 0 at ff, while the slicers' gains agreed within 4 %. Its window opens just as slicer 0 and
the replica, both on window 0, dump their drains to ground. That step reaches trim_n_coarse through the
gate-drain capacitance of every coarse sink on those drains, and the line, a diode at a small current,
has not recovered when window 2 integrates. In a transient of rx_slicers at ff with every code at 31,
trim_n_coarse averaged 5.0 mV lower through window 2 than through window 0, so the coarse sinks of
slicer 2 delivered less charge. The trim lines now take 15 tail fins of current instead of 13, which
scales every unit alike, so the steps keep their binary weights. The coarse branch runs at twice the
fine branch's current in devices twice as wide, which keeps its density and cuts the line's dip in
window 2 to 3.0 mV. Slicer 2 is still the shortest, by 2.4 mV at ff.

The offset bench (schematic, 16 seeds, one run a corner) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - trim_range_mv, before (13 fins, rvt pair, ff only)
     -
     -
     - 47.7
   * - trim_range_mv
     - 59.3
     - 65.8
     - 57.3
   * - trim_step_max_mv
     - 2.95
     - 3.04
     - 3.31
   * - trim_reversals
     - 0
     - 0
     - 0
   * - residual_mv
     - 4.52
     - 7.14
     - 3.59
   * - trim_range_mv of ``benches/rx/rx_trim.sp`` (one slicer on window 0)
     - 64.5
     - 71.5
     - 62.3
   * - trim_step_max_mv of ``benches/rx/rx_trim.sp``
     - 3.06
     - 3.13
     - 3.58

The range and the largest step do not scale alike, because the top codes put the pair into
compression, where its gain falls by a third to a half. At ff, 15 and 16 tail fins on both lines, with
the coarse branch as before, gave ranges of 56.6 and 61.7 mV with largest steps of 3.32 and 3.86 mV, so
scaling the current alone cannot bring the range to 58 mV at ff with every step within 3.5 mV.

The largest residual at ss belongs to one slicer (seed offset08, slicer 3) that calibration leaves at
code 0 although its threshold at the pad is 7.1 mV. With the trim as it was, the same slicer stayed at
code 0 with 6.5 mV, so its threshold with the inputs tied differs from the one with the pad driven, and
the wider step only moves code 0 by a fraction of a millivolt. The integrator bench at ff moved by at most
0.4 mV in window-end common mode and pair margin, and its gain by less than 0.1 %. The larger trim bias adds
0.056 mA (9 %) to that bench's supply current at ff, where one slicer carries the whole bias.

**Breakpoint-free phases moved the integrator bench at ff.** The four phase pulses of
``benches/rx/rx_integrator.sp`` put 946 of the 4301 time points of each mode at tt, and as B sources
of the same shape the deck took 19 % fewer iterations. At tt the window-end figures stayed as close to
a run with a 1.5 ps largest step as before (common mode 0.2 mV off instead of 0.95 mV). At ff the
same change read the gain 3.7 % low and the common mode 3.4 mV high against the 1.5 ps run, where the
deck with pulses was within 0.9 % and 0.9 mV, because the fast phase edges are resolved only at the
breakpoints. The deck keeps its pulse sources. Its other time points are set by its 3 ps largest step
over the 9.45 ns that the bias settling, the 15 steps and the 32 data bits need, so no cut was found.

**Stand-in runs of the rx decks at 5 to 8 s each.** The tests run each deck against stand-ins whose
answers do not hang on a phase edge. They now draw the deck's phases, and the integrator stand-in's
outputs, with B sources, which cut a stand-in run of the integrator deck from 8658 to 6784 time points
and from 6.7 to 4.3 CPU s. A larger time step for those runs broke the known slicer delay (0.29 UI read
against 0.35 at 6 ps), so the deck's 3 ps stays. The trim deck gives its transient no largest step, so
ngspice takes the 1 ps print step as its largest. Its tests on the comparator stand-in run with a 4 ps
print step, which took 6246 time points and 2.4 CPU s against 24196 and 7.6, with every figure the same.

**Calibration saw another path than the data.** Calibration tied the pair's pad-side gate to vref
through a 2-fin NMOS behind the pad's transmission gate, so with no mismatch the tied threshold sat
1.5 to 2.0 mV off the driven one at ss, the same sign on every slicer. The tie now sits ahead of the
pass gate, through a transmission gate matched to a new one that isolates the pad, and vref passes a
matched pair of always-on gates. The offset bench reads 0.08 to 0.14 mV with no mismatch in both
modes at tt, ss and ff (``benches/offset/offset.py``, schematic).

**Largest trim step 4.61 mV at ff in short mode.** The trim lines copy the tail's gate voltage, but at
vref 0.23 V the tail keeps only 0.19 V across it against 0.33 V at 0.08 V, so the copies carried
about 8 % more current for each unit of tail current, and the top codes pushed the pair further into
compression. Each copy now passes a pmos_rvt device like the pair's with its gate at vref, so it
loses the same headroom as the tail. That alone cut the range at ff to 46.7 mV, so the lines run at
17 and 34 tail fins instead of 15 and 30. The offset bench then gives ranges of 54.5 and 54.2 mV and
largest steps of 2.93 and 3.11 mV at ff in long and short mode.

**Steered trim sinks made a trimmed slicer's eye depend on its data.** Each trim unit steered a source
to one drain and a sink to the other, and a sink delivers a current that follows its drain's
voltage. In a replay of the short lane at tt (``rx_slicers`` alone on the lane's recorded pad, vref and
phases, within 1 mV of the lane's window-end values) code 16 moved a one by -101 mV and a zero by -58
to -106 mV. With every sink on both drains and the sources alone steering, the spread fell to -47 to
-71 mV and the model's short eye came within 1 % of the transistors' at tt. But those trims spread
more over temperature, because a tail-ratioed current is worth more at the pad when the pair runs
hot (ranges of 54.6 mV at ff and 73.7 mV at ss at one line current), and the offset bench then left
one slicer at code 0 with 8.28 mV at tt. The cell keeps its steered sinks, and the fixed-sink trims
are recorded in ``doc/attempts/lane_residual_short.rst``.

**A slicer left 10.7 mV off by the trim's side change under mismatch.** The trim's sign unit (32
fine fins) was set against the sum of the five magnitude units, so codes 0 and 32 were one step apart
with no mismatch. The units run in weak inversion, where 1 mV on a gate moves a unit by about 3 %, and
under the stated mismatch the threshold at code 0 less the one at code 32 read -6.5 to 14.3 mV over
the offset bench's seeds at ss. Calibration chooses the side from the decision at code 0, so a slicer
whose threshold fell inside that gap was left up to its width off. The named case ``side_gap`` ended
at code 32 with 10.67 mV at ss (long mode). The sign unit is gone. The side bit now chooses the drains
of the magnitude units and a clear bit draws nothing, so codes 0 and 32 are the same state under any
mismatch of the units.

**Codes 0 and 32 4.7 mV apart with no mismatch.** In the first sign-magnitude trim each unit had an
enable on its bit toward the rail and a head on the side next to it. With the bit clear, the side's
head hung the enable's node on one drain through the unit, and the side bit alone moved the threshold
by 2.7 steps at tt (``make trim``). rvt enables changed it by 0.1 mV, so leakage was not the cause.

**Calibration kept bit 4 on seven slicers at ss.** With the bit's switch next to each unit and a side
switch toward the rail, a bit that came on also joined the other side's floating rail node to its idle
unit, which carried that node's charge into the other drain for several windows. The calibration's
one-window vote at magnitude 16 saw too little trim and kept bit 4, and seven slicers ended at
magnitude 16 of side 1 with 12.4 to 13.7 mV left. Each unit now has one head or foot, driven by a gate
on its bit and the side, so a unit that is off floats only its own small source node.

**Calibration dropped bit 3 on six slicers at ss.** A unit that goes off leaves its head or foot node
floating, and bit 4's nodes, 32 fins of switch, drew on the drain for a few windows while they settled.
The offset bench voted on the first window after each code change, so the vote at magnitude 8 still saw
part of bit 4, and the slicers ended at magnitude 7 with up to 10.6 mV left. Clamping the nodes to the
far rail stopped the tail but let idle units conduct backward into a drain that starts the window at
0 V. PMOS clamps to the supply on the sinks cut the untrimmed gain from 4.66 to 3.56 V/V at tt, and NMOS
clamps to ground on the sources raised the step from code 62 to 63 to 4.27 mV at ss, over the 4 mV row.
On the chip the logic drops 8 word clocks of decisions after each code change. The offset bench now
drops one window (5.4 UI) where it dropped none, and the trim has no clamps.

**Offset bench inside 10 % of its time-out.** The named case, the searches at codes 0 and 32 on every
seed and the dropped window after each calibration step raised a corner to 1494 to 1683 CPU s in two
ngspice runs, one a mode. Beside the other benches a corner then took 1027 to 1128 s of wall time in
the clean-clone CI run of commit 448c849 on 8 cores, against the bench's 20 minutes. A clean-clone CI
run of commit 2874f33 on a slower machine took 56.6 minutes and failed its spec check; of the benches
only this one had run within 10 % of its time-out here. The time-out is now 60 minutes, as for each of
its ngspice runs, and the cost stands in ``signoff/pending`` under ``ci_cpu``.

Receiver clock path
-------------------

**ss range 2.4 times the ff range, with 2 ps of duty drift.** NMOS-only load switches loaded only the
rising edge, and slow edges compounded at ss. The loads are switched by transmission gates, and the
stages have a P:N of 7:5.

**Operating point failed at ff with NaN.** Load nodes and stacked divider nodes floated. Each load node
has a 1-fin pull-up and the divider has no stacked gates.

**Units in the last cell read 25 % small.** A coded last cell drives the divider, not a delay stage,
and broke the carries. The last cell is idle.

**Quadrature error of 3.5 to 4.5 ps.** divider2's slave input was gated by NOR and NAND gates. Both
latches are symmetric now, and the reset devices are strong enough to win.

**Clock receiver duty error of -1 ps.** Gain stages had equal P and N. They are 4:3, with a 6:4 output
stage.

**Delay bench steps off by up to 50 %.** Two edges per code at a 2 ps step were disturbed by the code
change itself. The bench spends the first edge after each code step and measures three.

**Repeated times in the waveform file at ff.** Steps under 1e-18 s after a code edge printed equal times.
The delay bench writes time with 15 digits.

**Spine clock of 0.17 V at the far bit.** Loaded as the slice loads it (the spine's wire and sixteen
delay-line inputs, about 60 fF), the receiver's 6P/4N output stage left a triangle wave between 0.33
and 0.5 V at the far bit, and the delay line did not toggle. The last two stages now have 24/18 and
108/80 fins, and the second stage 8/6 to drive them.

**ngspice's m on a subcircuit did nothing.** With m=4 on an X line, the input charge of four delay
cells was that of one, because the multiplier does not reach the OSDI devices. The fifteen other
bits' inputs on the spine are fifteen instances of delay_input.

**Far bit's duty error of +1.1 ps at tt and ff.** The forwarded clock from the TX copy lengthened the
high time by about 0.6 ps against a sine at the pad, and a 116-fin P device in the output stage
added to it. The P device has 108 fins. At ss the spine's slower edges and the delay line's first
stage shorten the high time instead, so the ratio is a compromise: +0.45, -0.41 and +0.65 ps at tt,
ss and ff at code 0. Doubling the output stage left that spread as it was.

**Phases launched by a falling ck 0.85 ps late.** divider2's master latch opened about 0.6 ps later
after a falling ck than the slave after a rising one, because clock_early rose slower than it fell.
Its P device has 4 fins instead of 3, and the two launches now differ by 0.15 ps at tt.

**ph0 drove 124 gate fins and ph1 92.** The bias replica, the retimer and the word divider hang on
some phases only. rx_bit carries dummy gates, so that every phase drives 80 nmos_slvt, 24 nmos_rvt,
16 pmos_slvt and 5 pmos_rvt fins. A dummy NMOS with its channel at ground holds its charge longer on
a falling edge than a switch whose source sits above ground, so the falling edges of ph1 and ph2
still come 0.3 to 0.5 ps late at tt.

**Step of 3.04 ps at ss from the carry 119 to 120.** With the spine's 37 ps edges at ss, the first
coded cell (t30 and t31) switched its loads while its input was still slewing, and its units read
about 40 % large. An idle cell now takes the spine's edge and hands a sharp one to the coded cells,
as the idle last cell does at the other end.

**Operating point failed with the code at 127.** The code sources and the reset request started at
vdd while the supplies started at 0 V. They now follow the supply ramp.

**Delay bench at 822 to 902 CPU s a corner with the real phase loads.** Every code ran with the
bit's slicers, retimer and word divider, about 730 of the receiver's 1691 devices, although only
their gates on the phases, rst_sync and rst reach the clock path. The runs over all 68 codes now leave the data
side out and put in its place one gate for each net, model and length, with the same fins. A short
run of the whole receiver takes the phase spacing at codes 0, 64 and 127 and at the code with the
worst half period. On this machine (schematic, shared with other runs), the bench took 657 and 714
CPU s at tt and 532 and 664 at ss in two runs each, against 902 and 822 in one run each with the
data side at every code. Most of what remains is the delay
line itself, 648 of the 960 devices in the clock-path runs, and the 2.2 ns that the clock receiver
takes to settle at the start of each run.

**Stand-in gates on vdd_rx took four times the Newton iterations.** With nothing but the stand-ins
on it, the vdd_rx source carried only their gate current, and a 1.5 ns run took 18241 iterations
and rejected 127 time points, against 4151 and none for the whole receiver. Each stand-in now sits
on the rails of the clock-path block on its net, vdd_ck and vss, where its gate charge is the same.

**Quadrature error of 1.06 ps at ss in the short run, against 0.72 ps over every code.** The short
run steps from code 3 to 64 and from 64 to 127, and each step stretches one half period by about
105 ps. The first phase spacing after it came out 0.28 and 0.37 ps longer than the same spacing at
a steady code, while the line's delays were already clean. The spacings now start at a code's
third clean edge, and each code keeps seven.

**Rising and falling steps 15.2 % apart at ff_rc_high.** At ff with the IP's resistors and
capacitors 20 % high, the binary step from code 1 to 2 is 0.93 ps on rising edges and 0.80 ps on
falling ones, over the stretch row's 10 %. Every other row of the ``delay`` bench is met there. The
cause has not been looked into, and nothing has been changed.

**Delay bench at about 700 CPU s a corner.** At tt the bench took 698 CPU s. By the times of its
files, about 30 s went to the calibration run, 444 s to the sweep of the 68 codes (12276 time
points) and 234 s to the quadrature run on the whole receiver (3716 time points). Every one of its
decks ran on ngspice's default sparse solver and kept every node and branch of the circuit. The
decks now use KLU and save only the probed nodes. Run side by side with the bench as it was, at tt,
the bench took 766 CPU s against 824, with the same figures to the last printed digit (sweep 485 s,
quadrature 236 s). Under ``signoff sim`` it took 769, 735 and 781 CPU s at tt, ss and ff, and every
figure agreed with the last CI run's to the digits that the README prints. The time of one run moves
by up to a fifth with the load of the machine, so only runs side by side compare. Two further cuts
were tried and left out:

- B sources in place of the TX phases' pulse sources take away the breakpoints at the pulses'
  corners. The sweep took 13 % fewer time points, but the bench took only 3 % less CPU time, and the
  rise-fall step mismatch moved from 4.5 to 6.9 % and the duty error from 0.500 to 0.510 ps.
- The first 2.2 ns of the sweep and of the quadrature run are spent while the clock receiver
  settles, 1840 time points or about 90 CPU s at tt. At ss, in a run with a 4 ps largest step, the
  coupling capacitor's charge is within 0.1 mV of its final value at 1.8 ns, but the 8 GHz duty
  still moves by 0.1 ps after that, so precharging the capacitor would not let the runs start
  earlier.

**Delay bench at 661 to 775 CPU s a corner, against about 300.** Run on this machine with
``--workers 1`` as in CI (schematic, beside one other ngspice run), the bench took 775, 661 and 716
CPU s at tt, ss and ff: the calibration 32, 32 and 52 s, the sweep 469, 403 and 454 s (12276 time
points over 15.4 ns at tt) and the quadrature run 273, 226 and 210 s (3716 points over 4.7 ns). Nine
tenths of each run is device evaluation, at about 3.5 Newton iterations a time point, and the time
points are set by the 1.5 ps largest step. The step stays, because over 3.4 ns of the sweep a 3 ps
step read every delay through the line about 3 ps longer, and a 0.5 ps step about 1 ps shorter. Three
cuts went in:

- Newton's tolerances are 1 mV and 1 nA in every deck, not 1 uV and 1 pA. On 3.4 ns of the sweep at
  ss this took 31 % less CPU time on the same time points, with delays and high times within
  0.002 ps.
- The sweep runs the line with the divider and phase buffer behind it replaced by their gates on
  ck8d (7 pmos_lvt and 4 nmos_lvt fins), which a test checks against the netlist. This took 7 % off,
  and moved every delay by 0.03 to 0.07 ps alike. The calibration keeps the divider for its
  rst_sync, and the quadrature run keeps the whole receiver.
- The runs start as soon as the calibration finds the clock input settled, with INPUT_SETTLE as the
  latest start. At tt that is 1.22 ns, where a 1.5 ps run is 0.02 ps off its final high time. At ss
  the input settles after the calibration's code switch, and at ff the 4 ps calibration's own
  noise of about 0.06 ps a period hides it, so both still start at 2.2 ns.

The bench then took 484, 542 and 549 CPU s at tt, ss and ff (calibration 31, 22 and 37 s, sweep
302, 315 and 339 s, quadrature 151, 203 and 171 s). Its figures at tt, ss and ff went from 1.437,
2.057 and 1.281 ps to 1.436, 2.054 and 1.268 ps for the step, stayed at 164.5, 217.1 and 131.5 ps
for the range, went from 0.500, 0.516 and 0.607 ps to 0.509, 0.516 and 0.561 ps for the duty error,
from 0.839, 0.772 and 0.901 ps to 0.850, 0.770 and 0.881 ps for quadrature, and from 4.5, 8.2 and
6.4 % to 4.4, 8.0 and 5.8 % for the rise-fall step mismatch. No single step moved by more than
0.045 ps. The bench is still over its share, and these were tried and left out:

- Gates in place of the fifteen delay_input loads on the spine took another 28 % off the sweep, but
  lengthened ck8's high time by 0.085 ps at ss, because the gates lack the input stages' Miller
  charge.
- Dropping the spare edge of a binary step where the step settles before the next edge reaches the
  binary cell. At tt the 4 ps calibration predicts that edge about 5 ps late, and codes 4, 12, 20 and
  on lost a clean edge. At ss the gap is 17 ps against the cell's 22 ps of settling.
- Settling at a 4 ps step and going on at 1.5 ps through ngspice's snapshots: snload crashed on the
  OSDI devices.
- Judging the settled input by the coupling capacitor's voltage, which moves about 1 ps of high time
  per mV at ss. At ff its period average carries 0.05 mV of noise at a 4 ps step.

**Short mode's clock duty 1.7 ps off at ss.** In short mode the forwarded clock's line was left open
like the data line. Its source-follower rise slows near the top, and the AC-coupled clock receiver
switches at the waveform's mean, not its middle, so ck8 read 64.18 ps high and 60.82 ps low at ss
(1.16 ps of duty error after the line at code 0) and windows 0 and 2 ran longer than 1 and 3. The
clock pad's termination is now on in both modes (``spice/lane.sp``), which gives 63.30 and 61.70 ps
at ss and 0.25 ps after the line, for 0.041 pJ/bit more in ``energy_short`` at tt (0.219 to 0.260,
``signoff sim`` of ``lane_short`` at tt, schematic). The delay bench ran only the long trace at
swing code 11, so it never saw the short mode. It now runs its receiver and quadrature runs in both
modes at each mode's register swing code, vref and trace.

**Duty read off the settled value after a large code step.** The first two-mode run at ss read the
short mode's duty error as 0.574 ps. It came from half periods just after a large code step, where
the settled figure was 0.466 ps. The half periods now skip a code's first clean edges, as the phase
spacings already did.

**Code sources' breakpoints moved the line's edges.** At ff in short mode the step from code 0 to
127 moved the previous code's last half periods by -0.49 and -0.07 ps. On the line alone the same
step read -0.24 and -0.28 ps at a 1.5 ps largest step and -0.01 and -0.02 ps at 0.5 ps, so ngspice's
step cut at the PWL corners moved them, not the circuit. The delay code's lines are B sources with no
breakpoints.

**Short mode's duty decomposed from the long sweep missed by 0.17 ps.** The line sweeps every code in
the long mode only, and the short mode's half periods were first taken as the long sweep's plus the
difference of the two receivers' ck8 high times. Against a sweep in the short mode at ss that missed
by 0.168 ps (0.459 against 0.591 ps), because the line passes a change of its input duty on with a
gain that grows with the code (0.97 at code 0, 1.11 at 64, 1.30 at 127 on the line alone at ss). That
excess is now measured at codes 0 and 124 from both modes' whole-receiver runs and drawn linearly
with the code, which meets the short sweep within 0.043 ps at ss (``make delay-decomposition``).

**The worst code for quadrature chosen from the sweep.** The quadrature run took the code with the
sweep's worst half period, which picked code 119 for the short mode at ss, while 124 is worse (0.789
against 0.754 ps). Runs with more codes put the worst spacing at code 0 or 124 at every corner, within
0.002 ps, so the quadrature runs take those two codes in each mode.

Receiver retimer
----------------

**Two ranks could not give the last rank 2 UI.** The groups captured on ph0 and ph2 are valid together
for only 2 UI, and the earlier group must also survive 4 UI more. q0 and q1 are captured again on ph2,
and the earlier group is held on c2b, which makes four ranks.

**Rank 4 hold of 18.8 ps at ss.** c2 reached the last flops through a buffer, the divide flop and two
more inverters, about 140 ps after ph0. The divide flop is now clocked by the phase itself, and the
last two ranks take c2 and c2b directly.

**Operating point failed at ff.** With four or more latches the bench's DC solution did not converge.
Supplies and bench sources now ramp up from 0 V, in the retimer bench and in the lane.

**c2 edge of 30 ps at ss.** The 4-fin drivers were too weak for eighteen flops. c2 and c2b now have
8-fin and 6-fin drivers, with 13 to 17 ps edges.

**Retimer bench at 60 to 90 CPU s a corner.** Its two phases were pulse sources and the eight slicer
outputs PWL sources, whose corners ngspice steps into at a tenth of its step. They are now B sources
of the same shapes. Run side by side with the bench as it was, it took 49.8 CPU s against 61.7 at tt,
and alone 72.3 against 90.8 at ss and 51.3 against 83.5 at ff. The worst margin read 64.23, 58.5 and
68.03 ps at tt, ss and ff against 64.33, 58.6 and 68.13, with no capture or word error. Every figure
moved by at most 0.3 ps (hold of rank 4 at ff). Against a run at ff with a 1 ps largest step the old
bench was off by up to 0.1 ps and the new one by up to 0.2 ps, the step of the printed digits.

Lane bench
----------

**Stand-in lane failed its operating point.** The deck included the cells' netlist twice, once from the
run folder with the stand-ins taken out and once whole, so ngspice kept the transistor views.
Decks that bring their own netlist now tell the deck writer to leave it out.

**No alignment of the pad bits.** The pad was read from 1 ns, before the first bit of the PRBS reached
it, so the first bits read had no sent bit to match. Reading now starts at the pad's first crossing.

**Code sweep went backwards at ss.** The sweep held each code for 8 UI and measured from the third UI,
but edges already inside the delay line keep the old code for up to 5 UI at ss, and codes 18 apart are
more than half a UI apart there, which broke the unwrapping of the phase. Each code is now held 12 UI
and measured from the eighth, and every step of the phase is taken forward.

**Lane too slow for CI.** The whole lane took 25 CPU minutes at tt for 152 compared bits, about
90 CPU seconds a nanosecond. The final run is split into two runs side by side, each starting half a
PRBS7 period apart, which together compare the whole period.

**Singular matrix with the integrator stand-in.** Its capacitor had no DC path while the window was
closed. A 10 Mohm leak was added to the stand-in.

**Latency not measured in the split runs.** Each of the two runs compares 68 bits, which gives a slicer
only three bits that toggle its output, and the latency measure wants four pairs, so every corner
stopped after its simulation. The pairs of both runs are now put on one time axis and paired in one
call, which gives each slicer six to ten.

**Every lane run simulated twice.** The supply currents were measured by ``.meas`` lines in the
netlist, and a batch run of a deck whose control block runs the analysis repeats the whole transient
after the control block when the netlist holds a ``.meas``. Every lane since the first had paid for a
second, unread transient. The measures are now ``meas`` commands in the control block, after ``run``.

**Coarser time steps moved the eye.** On the lane at tt a 5 ps largest step with ``trtol=20`` cut the
CPU time by a third but opened the eye by 14 % and moved the windows by 5 ps; a 3 ps step moved the
integrator outputs by 9 mV and 2 ps; a 5 ps step alone stopped with 'timestep too small'. ``reltol``,
``trtol`` and ``vntol`` changed neither the time points nor the figures. Bench sources with smooth
edges had a quarter fewer time points but cost more CPU time a point. The lane keeps its 2 ps step
and uses KLU.

**Short-trace pad bench at 139 CPU s at tt.** Its first version drove the driver through the
retiming flops and the 4:1 mux and sent its pattern twice, 8.4 ns with all four slicers on the pad.
The driver's pre-driver is now fed by two inverters sized like the 4:1's output stage, the bias request
ends at 0.3 ns so that the pattern is read from 1.6 ns, and the pattern is 66 bits. A 5 ps largest step
saved another fifth at ff but read the pair gate's dip below ground 2.8 mV short, so the bench keeps
2 ps. A corner now takes 40 to 57 CPU s on the shared machine.

**The model's slicers integrated other bits than the lane's.** The model's divider started on the
other edge from the lane's, so its slicer k integrated bits two UI away from the lane's slicer k,
and slicer-by-slicer comparisons compared different bits. The lane now finds the shift from the
two runs' windows and restarts the model's divider to match (it fails on an odd or mixed shift). The
model's eye was also pooled over every slicer about zero. It is now taken slicer by slicer about
each slicer's own threshold, as the transistors' eye is.

**A residual beyond the measured transfer stopped the lane.** At ff on the short trace the model's
window-end levels lay beyond the slicer's transfer measured to +-150 mV, and the lane exited before
printing its other figures. The lane now leaves out only the residual that it can't refer to the pad,
with its reason, so that row fails on its missing figure while the PRBS, eye and energy rows stand.

**The short lane stopped 0.855 ns into its run at ss and -20 C.** Once the characterisation ran there,
the transistor lane stopped with 'timestep too small' on the source of an idle TX data input, whose
current chattered at a few nA as the 2 GHz clock fell and the quarter-rate phase rose. Neither gear
integration, rshunt, a 1 ps largest step nor 50 Newton iterations a step got past it. The bench's
nets into the TX carried no wire load, unlike every other net. With a local net's 0.15 fF on each of
them the short lane at ss and -20 C ran error-free (136 bits, 402 CPU s, ``signoff sim``, schematic).

Logic
-----

**Calibration over its 100 word clocks.** With one decision of each slicer a word clock, six steps
of 32 votes and an 8-word pipeline wait need about 240 word clocks. Each word holds 8 decisions of
every slicer, so ``offset_calibration`` now takes them together (``SAMPLES``), and calibration takes
79 word clocks on the stand-in.

**Bit slip over its 200 word clocks.** Slipping one bit at a time and waiting for the pipeline after
each slip needs up to 31 times 10 word clocks. Since each received alignment word is a rotation of
the word sent, each bit now finds its rotation by comparison and slips once.

**A dead line passed the PRBS7 checker.** A line stuck at zero satisfies the self-synchronising
prediction, so a die deskewing against a far die still in reset saw no errors at any code. A word of
zeros now counts as 32 errors, and deskew waits until ``link_in`` shows the far die sending PRBS7.

**Lock could not meet a 16-word-clock budget.** Sixteen words take 16 word clocks after an 8-word
pipeline wait. The lock budget now starts after the wait and the checker's latency.

**Packed two-dimensional arrays in Icarus.** The first calibration RTL set single bits of a packed
array with a variable index, which Icarus does not elaborate. Every per-slicer field is now a flat
vector, and the next state is built in combinational logic.

**Word-clock monitor unknown in simulation.** The toggle flops on the word clocks are reset only by an
edge of the power-on reset. A bench that held ``por_n`` low from time zero and started the word
clocks after its release left them unknown, and the clock-present stage timed out. The benches now
assert ``por_n`` with an edge.

**Clock time-out read 29 word clocks.** The bench counted the clock-present stage from time zero, while
the sequencer counts from the release of power-on reset. The bench now counts from the release too.

**Deskew put windows in the closed band on the model.** On the real-number model at tt the long trace's
closed band is only 4 to 14 delay codes wide, because the integrating receiver's error-free run is most
of a UI. Coarse codes every 8 codes stepped over it, so two eyes merged into one run whose centre lay
in the hidden band (lock errors on die B), and on two bits every interior band was missed, which left
no window. Deskew now takes coarse codes every 4 codes (33 points) and fine steps of up to 3, which
takes 39 measurements instead of 31, about 145 word clocks more.

**The short trace trained clean but lost user words.** On the model at tt with ``SWING_SHORT`` 8 and
vref 0.20 V, training ended with every status bit clear, yet the lock-stage margins were 24 to 42 mV,
and bits 8 to 11 of die A and 10 and 11 of die B received wrong user words. Those bits' words hold
runs of 10 to 13 equal bits, where PRBS7 has at most 7, and the short trace's slow pull-up then leaves
a zero near vref. The fix is in the short mode's swing code and vref, and until they change the bench
lists the case as a miss.

**The logic bench characterised tt a second time under sign-off.** signoff heads the netlist that
it copies for each bench with a comment line that names the bench, and heads its corner header with
a comment and ends one line with a blank. The logic bench's decks at tt therefore never had the
hash of the model bench's decks, and each bench ran its own characterisation. The hash now skips
comment lines, blank lines and trailing blanks, which ngspice ignores. Run through ``signoff sim``
after the model bench at tt, the logic bench copied the characterisation, its parameter file was
identical to the model bench's, and it took 330 CPU s against 530 with its own characterisation.
The other 330 s are the Verilator build (about 110 s) and the slice runs (150 to 210 s).

**The slice bench stopped compiling.** The model's thresholds became one set a mode, and the slice
bench still read one set, which Verilator refused in its C++ (a difference of an unpacked array and
a real). The bench takes the threshold of the receiving die's mode.

Offset bench
------------

**Calibration drove every slicer to magnitude 31 and flagged it failed.** The logic sets bit 5 to
the slicer's decision at code 0, so a slicer that decides 1 with its inputs tied gets bit 5 set.
In ``rx_integrator`` a set bit 5 steers the trim current to the Vref side, which lowers the
threshold further, so the slicer never flips. A clear bit 5 is what moves a slicer that decides 1
toward 0. ``offset_calibration`` now sets bit 5 to the opposite of the decision at code 0, and the
bench prints the convention that its range searches measure on the cells (``trim_side_for_ones``).

**A trial level leaked into the next slicer's threshold.** With a different pad level in every UI,
a slicer read about 17 % of the level of the UI before its window (schematic, tt), because the
pair's common node carries the previous input into the next window. Each trial now holds the pad
for the slicer's own window and the one before it, which leaves under 0.2 % from earlier UIs, and
the four slicers share one search two at a time.

**The calibration logic saw no inputs.** d_cosim hands Icarus each port as one 32-bit word, and
the harness had a 33-bit input. Its inputs are now a 9-bit control port and a 24-bit code port.
d_cosim also delays every output by 1 ns unless told otherwise, so the harness runs with 1 ps.

**delvtrand altered in a paused run looked wrong.** After the change the drain current through an
ideal source alternated between two values on successive time points, trapezoidal ringing of the
source's branch current. The node voltages were right and the average current equalled that of an
operating point with the same value, so the bench changes the seed in a paused run.

**Residuals moved by up to 1.5 mV with the time step.** A largest step of 4 ps halved the bench's
time, but against a 1 ps run two of eight residuals moved by 1.5 mV and one slicer chose another
code. With 2 ps every code and residual matched the 1 ps run and the gains agreed within 1 %, so
the bench runs with 2 ps. A 5 ps step stopped with "timestep too small" in the first 0.4 ns.

**Eight CPU minutes a corner.** On the current cells, with the 16 seeds in turn on one copy of
``rx_slicers``, the bench took 483 CPU s at tt and 457 at ss with a 2 ps largest step. Most time
points are set by the edges rather than by the largest step, so 4 ps saved only 8 %, and it changed
four of 64 codes and moved a residual by 1.6 mV. With 3 ps every code matched the 2 ps run at tt and
no residual moved by more than 0.5 mV, so the bench runs with 3 ps. A corner now takes 311 to 364 CPU s
at tt (two runs with equal figures, on a shared machine), 323 at ss and 329 at ff. The first version
of the bench, on the cells before the fast start-up and the linear trim, took 1048 CPU s at tt on the
same machine. About four fifths of the time goes to the seeds' nine windows each.

**A range search at ss stopped on its own guard.** At ss the search at code 63 ended with a last
secant step of 2.1 mV, over the 2 mV that the bench allowed, so the whole run failed. The first window
after a change of code and a 60 mV step of the pad read up to 16 mV off at the output, and the secant
from it sent the search astray. A round now spends that window, takes one Newton step and one secant
step, and sets its last read 3 mV beyond the estimate. The threshold is the zero of a line through the
last three reads, because successive windows scatter by about 1 mV at the output, and a secant through
two reads 0.3 mV apart once gave a negative slope at tt.

**Offset before trim of 75 mV at ff.** The offset at code 0 was the residual plus the tied outputs'
shift from code 0 to the chosen code, divided by the trials' slope. A few slicers' trials lay 1 to
2 mV apart, and with the scatter between windows their slope came out at 0.5 to 1.6 V/V instead of
about 4. The trim's shift is now taken on the line between the slicer's own range thresholds on that
side, measured before any mismatch, and the printed gains come from the range searches.

**Trim steps from the calibration reads jumped with the time step.** The largest step between
neighbouring codes of the calibration reads was 2.9 mV with a 3 ps step and 5.9 mV with 4 ps at tt.
Every calibration read is the first window after a code change, and the trim's switching shifts
that window's threshold by up to 0.5 mV at the pad at tt. The step is now swept on its own at the
carries and the top codes, with each code read in the second window after its change, and the
calibration reads give no step.

**Offset bench at 420 CPU s at tt.** Nine tenths of the run's time is spent in loading the devices.
Over its first 8.25 ns a quarter of the 4005 time points came from the four phases' pulse sources,
because ngspice restarts at first order with a tenth of its step at each of their 16 corners a
cycle. The phase sources are now B sources with the same trapezoids, which set no breakpoints. Over
those 8.25 ns the run took 3199 time points and 26 % less CPU time, and against a run with a 1 ps
largest step the integrator outputs moved by 0.24 mV on average instead of 0.19 mV and the window
ends by 0.10 ps instead of 0.05 ps. Run side by side with the bench as it was, at tt, the whole
bench took 442 CPU s against 505, 13 % less, against 26 % over the first 8.25 ns alone. Under
``signoff sim`` it took 429, 410 and 395 CPU s at tt, ss and ff, where the residual, the offset
before trim, the range and the largest step agreed with the last CI run's to the digits that the
README prints. At tt the figures were:

.. list-table::
   :header-rows: 1

   * - Figure
     - pulse sources
     - B sources
   * - residual_mv
     - 4.524
     - 4.527
   * - untrimmed_mv
     - 34.831
     - 34.847
   * - trim_range_mv
     - 59.342
     - 59.351
   * - trim_step_max_mv
     - 2.949
     - 2.943
   * - gain_untrimmed_v_per_v
     - 3.881
     - 3.811

One of the 64 codes moved (seed offset08, slicer 1, from -10 to -9), and that slicer's residual
went from 1.37 to 3.43 mV. Its integrator output at the last calibration step lay 0.3 mV from its
StrongARM's threshold (13.8 mV against 13.5 mV), within the step error of the 3 ps runs.

**The offset bench held both inputs at 0.1 V.** That is neither mode's level (0.08 V long, 0.23 V
short), and at 0.23 V the largest step read 4.61 mV at ff. The bench now runs the 16 seeds in both
modes as two runs side by side and judges the worse mode, with the residual at the far end of its
bracket instead of its middle.

**Wrong side after a sign change.** With one vote a step and no spent window, the first window of a
seed that followed one ending on side 1 read 15 to 18 mV high at the integrator output, and that
slicer picked the wrong side. The start pulse is now held through the first window of each seed, as
the logic drops the decisions that follow a code change.

**Trial slopes from the trials alone.** Fitting the gain to the three trials gave 0.24 to 1.7 times
the true gain and a residual of 9.0 mV at ss on one slicer. The trials now take the range searches'
gain at the chosen code, and the first trial only bounds the bracket.

**Side searches under mismatch did not settle.** The searches at codes 0 and 32 after each seed's
trials first moved every slicer to code 0 after slicer 3's last trial, so slicer 0's first counted
window opened 2.5 UI after the change and read up to 20 mV off at the output. Starting at the trial's
pad level, one secant step could also land 10 mV away, because the output bends over 40 mV. Each
slicer now holds its code until its own last trial, starts at the trial level moved by the trim's
shift on its range thresholds, and takes two secant steps.

**Range search at code 31 did not settle at ss.** With the trim lines at 18 % more current the top
codes reached 72 to 78 mV at ss against a first guess of 60 mV, and near them the output's slope bends
from 1.2 to 1.8 V/V over 20 mV, so a line through every read missed the threshold by over 5 mV. A range
search now takes a third secant step and every threshold search fits only its last three reads. The
guess is 66 mV.

**Bracket left open on a slicer at balance.** With the trim's codes 0 and 32 both untrimmed, a slicer
with no mismatch sits within 0.03 mV of balance with its inputs tied. Two clean slicers of the named
case decided 0 at +0.0008 mV and 1 at -0.0221 mV at the output, which the bracket took for a
contradiction, and the trials, all below, left it open. At ss two slicers of the seeds decided both
ways at their chosen code on reads 0.11 mV apart. Decisions that cross within 0.5 mV at the output,
half a window's scatter, now bracket the threshold between them.

Model
-----

**Short-trace pad levels 15 mV off.** The levels were read in the UI after a run's last TX window, but
the short trace's pad answers in under a UI, so the next bit's edge was read as well. Each level is now
read over the UI before the run's last window opens.

**Window-edge jitter read from the wrong term.** The aperture was first split at mid-window into two
halves that each followed one edge, so moving an edge moved half the window without changing its
length, and a settled level showed no jitter at all. The aperture is now a flat weight between two
edges. The level of the last bit scales with the window's length, and each edge's jitter acts on the
pad as that edge sees it.

**Aperture 74.6 ps long.** The weight per ps was taken from the slope of the measured aperture points,
which come from two interleaved step families and scatter by 30 %, so the level term read 20 % short.
The aperture is now fitted with a normal step at each edge (opening -6.1 ps, closing 58.5 ps, widths
5.7 and 5.3 ps at tt, long trace), which leaves 0.5 % rms of the weight.

**Margins that jumped with the skew.** A window that closed more than half a UI before a transition the
window bench had launched with a skew read its table below the table's start, where the value had been
held. The tables now start three UI before a launch, and a lookup before the start stops the run.

**Clock edges 15 ps late in the lane's entry point.** The bench drove its lines through an unpacked
array written from an initial block, and Verilator passed those writes to the ports only at the next
event. The bench drives four plain signals.

**Launches piled up in Verilator.** Intra-assignment delays on nonblocking assignments in a loop waited
one after the other. Each block that launches edges keeps its own queue of times.

**Icarus crashed on the parameter file.** It does not take unpacked arrays as function arguments, its
vvp stopped on a return from inside nested loops, and a case on strings printed operand errors. The
tables are one flat array read by module code, and names are matched with if statements.

**Ten CPU minutes to build the link.** Verilator gave each of the 128 window computations of the two
dies its own copy, unrolled and inlined, 188 MB of C++. Loops stay rolled, each table lookup returns
its slope as well, and the C++ is built at -O1: 20 MB, 85 CPU s.

**Code 100 missed at ss.** The clock-path sweep keeps only edges that met one code in every cell, and
at ss no rising edge met code 100 in 3.5 UI. Codes are now held 4 UI, and the line's delay may be
interpolated over up to 40 codes, since it is straight to 0.3 ps between the codes met at tt.

**Characterisation stopped on the slicers' reset port.** ``rx_slicers`` gained a ``rst`` port that
presets the bias while the reset request is high, and the slicer deck still called it with the old
ports, so the logic bench and every model run stopped before any simulation. The deck now drives
``rst`` with the lane's request, released at 0.6 ns, which also lets the bias settle in 2.2 ns instead
of 5.5 ns. Its trim sources go through ``trim_pins``, so the deck drives the same pins as the logic's
``trim_encoder`` and the lane.

**Model window start 11 ps early.** The transmit deck drove one delay line from the clock receiver and
loaded each phase with 8 fF. In the lane the receiver drives the clock spine with fifteen idle delay
inputs, and the phases drive the slicers, the retimer and the word divider, so the lane's windows
opened about 11 ps later than the model's at tt. The deck now runs the lane's own ``lane_rx`` behind
the clock trace, and the model takes the window start from it. The lane's window centres in the
model and in the transistors now lie 0.3 ps apart at tt.

**One mean transfer for four mismatched slicers.** With the lane's mismatch seed the slicers' balances
lie tens of mV apart, and a level held for one slicer's window alone carried that slicer's offset into
the mean curve. Each level is now held for five windows, so every slicer meets it, and the model keeps
one transfer per slicer with its offset inside it.

**Logic bench did not build on the per-slicer transfer.** ``tb_slice`` read the settled level through
the old one-curve ``transfer``. It now takes the smallest of the four slicers' levels.

**Characterisation over its CPU budget.** With ``lane_rx`` in the transmit deck one corner took 312 CPU s
at tt against the 180 s planned. KLU, which the lane already uses, gave the same delays to the last
digit in 131 instead of 159 s for the long deck. A corner still takes 229 to 277 CPU s, so the budget
stays missed, and the logic bench that characterises tt took 594 CPU s against its 8 minutes.

**Aperture fit failed at ss.** The held levels ran from -150 to +150 mV and then the small levels. At
ss slicer 2's output at -10 mV, held right after +150 mV, read 4 mV above the same level between the
aperture's steps, so its offset came out -0.16 mV against -1.1 mV for the other three, and the
aperture's points split into two families 10 % apart (fit residual 0.052 against 0.03). The small
levels now come first, straight after the bias settles. The four offsets then agree within 0.2 mV and
the residual is 0.012. Each aperture point is also read through its slicer's own transfer instead of a
straight line through the small levels.

**Model eye 27 % above the lane's.** With the lane's mismatch seed, slicer 2 has a 25 mV pair offset
and trains to trim code 17 or 18. The model applied the trim as an input shift through the slicer's
compressing transfer, which gave a nearly balanced eye (ones 167 mV, zeros 147 mV), while the
transistors showed ones 115 mV and zeros 189 mV at tt. The trim's current lands on one integrator
output, so it moves the output by the same amount at every input. The model now adds the trim's shift
at the output with a gain ratio, both read by a least-squares line on the slicer's own transfer, and
the lane's eye error fell to 4.6 %. With the integrator pair on rvt it was 8.4 %.

**Trim check failed on slicers far off balance.** Once the trim became an output shift, the logic
bench took a trim step as the output step over the small-signal gain. A slicer with a large bench
offset balances on the compressed part of its transfer, where the step at the input is larger, so
slicer 36 of die A read 1.93 mV of residual against a 1.61 mV step at tt in the ``long``,
``reset_staggered`` and ``cal_beyond_trim`` cases. The bench now takes the step as the difference of
the model's balances at the two codes.

**Model bench stopped under signoff on the retimer.** Run through ``signoff sim``, the transmit deck
stopped with 'unknown subckt' on ``xrx.xbit.xretime``, because the model bench's cell list names the
cells of the old clock path only, and ``lane_rx`` also holds ``rx_retimer`` and ``word_divider``. The
model bench needs the lane's cell list, as the logic bench already has it. With that list, in a copy
of the configuration, the bench ran through ``signoff sim`` at tt with the figures of the direct run.
The change to ``signoff/trolleylink.toml`` itself is still to be made.

**A retried slicer run voided the model bench at ff.** The slicers' run stopped at ff with 'timestep
too small' on a phase edge at a 4 ps largest step, and the characterisation ran it again at 3 ps. The
bench's figures were right, but the sign-off run read the first run's ngspice error and took no value
from the bench at ff. The slicers now run at 3 ps at every corner, with no retry.

**The characterisation ran three times a corner in CI.** The model, lane and logic benches each
characterise their corner, and a whole CI run took 161.6 CPU minutes. Their transmitter decks are the
same run, and so is all of the logic's characterisation at tt against the model bench's. Each deck of
the characterisation is now kept under ``build/decks`` by the hash of its text and includes, and a
bench that asks for the same deck copies the first run's files.

**Shared decks and a shared Verilator build.** The deck store under ``build/decks`` let one bench take
another bench's results, so a planted fault's copy could reuse the clean run's characterisation, and
under signoff the decks of different benches did not match until comment lines were skipped. The
Verilator binary was built inside whichever bench asked first, under a lock. Every bench now runs its
own decks in its own run folder, and ``make verilator`` builds ``model_benches`` and ``tb_slice`` once
for the current sources (189 CPU s for both) before any bench runs. The benches only look the binary
up. The cost is the characterisation that the logic bench and the second lane bench of a corner no
longer copy. With ``signoff sim`` at tt (schematic, on a loaded machine) the model bench took 534 CPU s
with its own build and 426 without it. The logic bench took 313 CPU s when it copied the model bench's
decks and built ``tb_slice`` itself, and 573 CPU s now.

**Model eye on the short trace 28 to 49 % above the lane's.** At ss the lane's eye was 165.7 mV and
the model's 246.7 mV. Compared bit by bit, the windows with a transition in them read 30 to 100 mV too
large in the model, while settled windows agreed within 25 mV. The pad itself was not the cause,
because the sum of the measured steps followed the lane's pad within 7 mV rms. The cause is the
integrator pair, which compresses the pad as it arrives. On the short trace the pad swings from -230
to +210 mV about vref, far past the pair's linear range, so averaging the pad over the window first
and then compressing it overrates a window that holds a transition. Applied to the lane's own pad,
the slicers' transfers sample by sample read the integrators within 14.6 mV rms against 36.1 mV for
the window average. A model that sampled the line's own pad every 2 ps over the aperture, with the
model's divider restarted a cycle later where it met the bits of the slicer two along, brought the
short trace's error to 0.4, 17.3 and 13.6 % at tt, ss and ff, and in one sign-off run ``lane_short``
at ss read 13.3 %. In the clean-clone CI run, though, the logic bench's ``short`` case stopped on
that model's assertion that a pad sample lay 189 ps before its launch, because the bench gives each
bit its own skew of up to a UI and the pad tables start at the launch. That model was taken back
out. The sampled model came back with tables of the line's own unsettled pad that hold the whole step
before its launch, so a window that a skew puts ahead of a launch is sampled too, and the logic
bench's 34 cases pass on it.

**The slicers' load read at an operating point the slicers never reach.** The characterisation took
the slicers' input load from an AC analysis at the operating point of the run's start, where every
phase is low and the pairs' drains and common node sit at 0.66 V, deep in triode. With the lane's
mismatch seed at ss and -20 C, ngspice found no operating point there at all (gmin stepping, source
stepping and the transient start failed, 'timestep too small' at ph0). The load is now the charge that
each held-level step of at least 20 mV draws through the pad's 25 ohm, less the charge over the same
span a UI before, as the median over the steps. It reads 15.9, 14.6 and 17.2 fF at tt, ss and ff
against 19.4, 16.7 and 23.1 fF from the AC, and moved the model's windows by at most one 0.5 ps step.

**Wide held levels broke the aperture's alignment.** Held for five windows like the others, the short
mode's levels at -250 and +250 mV moved the aperture's steps onto other slicers, and the first window
after the -250 mV step read 15 mV off. Each wide level lasts six windows with the first left out, so
the two add a whole cycle of four windows.

**A window beyond the held levels had no gain.** With the planted pad-bleed fault the short pad lay
beyond the transfer's held levels throughout some windows, where the table is flat, and the window
bench stopped on a zero gain through which to pass the noise. Such a window is taken as noiseless in
its own sign.

**The first sampled model cost a fifth more in training.** Sampling every edge width with the normal
edge computed at each sample cost about 20 % more instructions in the training bench. The normal edge
is tabulated, the weights and slopes are computed once, the samples lie every 6 ps, and only the
line's own transitions of the last 4 UI are sampled, for about 6 %.

**The window-average model was marginal on the long trace.** On the schematics of commit 1f7a633,
before the sampled model came in, the logic bench's long case failed 47 to 52 times: bit 0 of one die
found no window, with 0.2 mV of margin. Its parameters differed from those of commit 429f620, where it
passed, by about 1 % in the long crosstalk tables, so that model sat on the edge there. On the sampled
model, whose windows are judged at the integrator's output, the same case passes with at least 104 mV
of margin.

**Icarus would not take the sampled model's lookups.** A function with output arguments, or one that
called a task, was refused, and vvp crashed when elements of a two-dimensional array were passed as a
task's outputs. The lookups are functions with one result and a task, and the array elements pass
through temporaries.

**The short transmit deck left the clock pad open.** When the lane's clock line was terminated in both
modes, the characterisation's transmit deck, which writes its own pads, still switched the clock
pad's termination with the mode, and the model's short windows sat 4.6 to 6.9 ps off the lane's. The
deck's clock pad is terminated in both modes, as ``lane_rx``'s.

**Characterisation still over its CPU budget after trimming its decks.** At tt the slicers deck spent
7604 time points on 16.7 ns, 4359 of them at its 3 ps largest step, and the long transmit deck 2087
points on 3.35 ns with the lane's whole receiver (1691 devices). Nine tenths of each run is device
load. The long deck now puts stand-ins in place of the bit's retimer and word divider (gates on the
phases and ``rst_sync``, the slicers deck's sampling load on each slicer output), and both transmit
decks in place of the spine's fifteen idle delay inputs (their gates). That takes 404 devices out of
the long deck for 52. Every deck uses KLU and saves only the vectors it reads. Run side by side with
the old decks, the characterisation took 278.5, 237.3 and 219.4 CPU s at tt, ss and ff against 300.0,
273.7 and 247.7. The long deck took 109.7, 114.0 and 95.7 s against 140.6, 143.9 and 119.8, the short
deck 22.0, 17.9 and 12.9 against 22.7, 24.5 and 18.9, and the slicers deck 141.4, 100.6 and 107.1
against 132.5, 100.0 and 103.8, which is within the 10 % that a run moves with the machine's load. The
slicers' figures are unchanged to 1e-8, the line delays moved by at most 0.23 ps, the divider by 0.08
ps, the receiver by 0.09 ps and the pad figures by under 0.001 ps, against 0.7 to 1.5 ps, 0.15 ps and
0.1 ps between the old deck at a 2 ps and at a 1 ps step. With these decks the model bench gave the
same windows, eyes within 0.2 mV and the same training times at every corner, except the short window
at tt (0.696 UI against 0.688, one 0.5 ps step). At ss the short trace trained to delay code 20 against
56, one UI away on a line of 3.5 UI, in the same 903 word clocks, and at tt the long trace to 39
against 38. ``lane_long`` at tt trained the same codes and read the same errors, eye and energy, with
the model's eye 10.51 % above the transistors' against 10.36 %. The logic bench passed its 34 cases,
and the planted ``tx_bleed_unconnected`` still fails ``window_short`` at ss (0.288 UI). These cuts were
tried and left out:

- Gates for the bit's whole data side, as the delay bench's sweep uses them, with the slicers' input
  capacitance on the data pad, took the long deck to 85 CPU s against 134. The clock path moved by
  under 0.5 ps, but the long pad's step tables moved by 0.7 % (0.03 % between the 2 and 1 ps steps),
  and the model's long window at tt read 0.696 UI against 0.656 (0.648 from the old deck at 1 ps).
- B sources for the slicers' phase sources cut the time points to 5892. Against a run at a 1.5 ps
  step with pulse sources, their transfer read 2.5 mV off at tt and 4.6 to 7.9 mV off at ff, and the
  trim's gain 4 % off at ff, where the pulse sources at 3 ps read 1.3, 0.6 to 0.9 mV and 0.5 %.
  Trapezoids with corners rounded over 3 ps read the same at ff, so the accuracy comes from the
  short steps that ngspice takes after each breakpoint, which resolve the phase edges. Smoothstep
  edges of the same mid-edge slope moved the gain by 1.2 % at ff.
- Pulse sources at a 4 ps largest step stopped at ff with 'timestep too small' at 0.36 ns on ``ph0``,
  and at 5 ps at tt.
- B sources for the transmit decks' TX phases saved no time and moved the line's delays by 0.2 ps.
- The slicers' two settles are not longer than their bias needs: at ss it is still 3 mV from its
  final value at the first held level and moves 0.1 mV a cycle at the end of the mode change.

Wire-load study
---------------

**The wire-load table tests failed in the whole test run.** Alone they passed, but run with every
other test the module ``tables`` of ``benches/wireload`` was shadowed by the model's own
``benches/model/tables.py``, which another test had imported first. The writer is now
``benches/wireload/wire_tables.py``, a name no other bench uses.

**Latency over its stretch limit at ss with the slicer nets doubled.** With ``slicer_wire`` at 2 the
lane's pad-to-decision latency at ss rose from 1.798 to 1.884 UI, over the stretch row's 1.8 UI,
because the StrongARM regenerates more slowly with twice the load on its internal nodes. The lane
stayed error-free and its eye moved by less than 0.5 mV at ss. No mend is made, because it means
resizing the StrongARM and rerunning the lane at every corner.

**Serialiser bits out of order at ss with every wire load doubled.** With ``cwire`` at 0.3 fF the
serialiser bench sent 7 of 128 bits wrong at ss, and every one of them was bit 3 of a frame going high
after bit 7 of the frame before was low. Stage 3 of ``tx_serialiser`` selects on c2 and is retimed on
c4_1. Its output reached the ``tx_retime`` flop 18.4 ps before that edge (25.0 ps at 1x), and the
``tx_mux2`` clock to output grew from 37.7 to 44.5 ps, so the flop kept the old value on a rising
input. The mend belongs in ``tx_mux2`` or ``tx_retime`` and is not made here. The slicer-nets case
and the -20 C crossing at ss are error-free.

**Offset bench found no slope at tt with every wire load doubled.** For seeds offset07 and offset13
the three pad trials of slicer 3 at the chosen trim code gave a falling integrator difference for a
rising pad level (offset13 moved -0.12 mV for +0.55 mV), and the bench stopped with 'no gain'. At 1x
the same slicer's slope is already 2.2 V/V against about 4 V/V at code 0, so the output drifts
between the trials at a trimmed code. With every net doubled the drift outgrew the trials' spread.
The slicer-nets case gives 2.2 V/V as at 1x. The cause of the drift has not been isolated.

**Model characterisation traced no rising clock edge at ss with every wire load doubled.** The
transmitter and clock-path deck ran, but the extraction found no rising pad edge that it could follow
to a phase. It looks for each node's edge within one UI of the node before, and the clock receiver
took 64.3 ps from a rising pad edge to its output (61.6 ps with the slicer nets doubled), just over
the 62.5 ps UI. The clock path itself kept toggling, so this is a limit of the extraction's search
window in ``benches/model/extract.py``, which is not changed here. Until it is, the model and the
lane's training have no parameters at that point.
