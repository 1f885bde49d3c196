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

**Singular matrix with the integrator stand-in.** Its capacitor had no DC path while the window was
closed. A 10 Mohm leak was added to the stand-in.
