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
The pair is lvt with 32 fins, with 12-fin switches and a window-end target of 0.2 vdd.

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
