# Real-number model of the slice

The model stands in for the analog of one die: sixteen TX lines and the forwarded clock, and sixteen
receive bits on the far die's lines. It works symbol by symbol. A line carries a logic level that
changes as each TX window opens, and the receiver turns those launch times into the pad voltage that
each integrator window sees, through tables measured in transistors at the corner being run. The
logic (`rtl/`) runs on it unchanged, two dies to a link in `trolleylink_link.sv`.

## Equations

The pad of a line is the level of the last bit launched plus, for every transition of the last 16 UI,
the part of its pad step that has not settled yet. The neighbours add their far-end coupling in the
same way. An integrator window opens as its phase rises at t_o and closes as the next phase rises at
t_c, and its input is

    a = (V_last - vref) * (1 + d * (t_c - t_o - UI)) + sum over transitions j of [O(t_o - t_j) + C(t_c - t_j)]

where d is the aperture's weight per ps between its two edges, and O and C are the unsettled step
integrated against the opening and the closing edge. A nominal window held at a volt gives a = 1 V.

The integrator's pair compresses the pad as it arrives, so the slicer responds to the pad sample by
sample, not to its window average. On the short trace the pad swings from about -230 to +210 mV about
vref and settles within the window, well past the pair's linear range, and a window that holds an edge
would read its average on the steep middle of the transfer. Slicer k's response to a window is

    R_k = sum over samples i of w_i * F_k(v_i + e_k)

with F_k slicer k's own large-signal transfer in the mode, which carries its offset, and e_k a bench
offset at its input (zero in the chip). The samples lie every 6 ps, or every edge width where an edge
of the aperture is narrower, from three opening widths before the opening edge to three closing widths
after the closing edge. w_i is the aperture's weight there (a normal step at each edge, with the fitted
centres and widths, and d between them), so the weights add up to the window's length in UI. v_i is
the level of the last bit less vref plus the unsettled pad P of each of the line's own transitions of
the last 4 UI, and an even shift (a - sum of w_i * v_i) / (sum of w_i), which spreads what the tables
hold beyond the samples (the neighbours and older tails) over the window. P holds the whole step before
its launch, so a window that a bench's skew puts well ahead of a launch is sampled too. A window with no
transition in the last 4 UI sees a held pad, a / W over a window of length W, and R_k = W * F_k(a / W +
e_k). For a straight transfer R_k is the gain times a. For example, with a gain of 3 up to 50 mV and
0.0667 beyond, a rise from -80 to +80 mV 18 ps into a window gives a = 34 mV, F_k(a) = 102 mV, and R_k
= 64 mV. The integrator's window-end difference is

    y_k = r(trim) * (R_k + c_k) + s(trim)

with s and r the trim's output shift and gain ratio, taken from the trim code that the logic drives onto
the cells' pins (bit 5 the side, bits 4:0 the magnitude). With `rx_cal` asserted the pad plays no
part, R_k = F_k(e_k), and c_k is the slicer's measured tied-to-driven difference in the mode (the window-end difference with its
inputs tied to vref, less its driven transfer at zero input); otherwise c_k is zero. The StrongARM
decides y_k above its threshold in the mode and shows it after the measured decision time. Window k opens at

    t_o = t_pad + receiver(mode, sense) + line(sense, code) + divider(k)

after the forwarded clock's pad crossing of the sense that raises phase k. The retimer takes the
decisions rank by rank as the transistors do, so d0 of a word is the window that opened 12 UI before
the ph0 edge that launches the word.

| Module | File | Models |
|---|---|---|
| `model_parameters` | `model_parameters.sv` | the parameter file and its lookups (package) |
| `model_serialiser` | `model_serialiser.sv` | RTL frame to the line, bit j in TX window 16 + j after the 2 GHz edge |
| `model_clock_receiver` | `model_clock_receiver.sv` | forwarded clock to the receiver's output |
| `model_delay_line` | `model_delay_line.sv` | delay line, divider2 and phase buffer, reset and restart |
| `model_channel` | `model_channel.sv` | pad of one line and its neighbours over a window, and the slicer's response to it sample by sample |
| `model_integrator` | `model_integrator.sv` | the trim and calibration's tie |
| `model_strongarm` | `model_strongarm.sv` | decision against the threshold of the mode |
| `model_retimer` | `model_retimer.sv` | the four ranks, the 2 GHz clock and the word clock |
| `model_rx_bit` | `model_rx_bit.sv` | one receive bit |
| `die_analog` | `die_analog.sv` | one die, ports as the logic expects |
| `trolleylink_link` | `trolleylink_link.sv` | two dies with their logic |

## Parameters

`benches/model/characterise.py` writes the parameter file into the run folder at the corner being
run. Its first line says what made it; each further line is a name, a count and the numbers, in SI
units. The model reads the names below and ignores the others (the aperture table, the common mode, the
slicers' offsets and load, the supply). The lane's entry point also reads the data
crossing delay.

| Names | Measured in | Meaning |
|---|---|---|
| `ui`, `grid`, `tau_first`, `swing` | | UI, table step and start, swing codes of the long and short mode |
| `MODE_low`, `MODE_high`, `MODE_vref` | transmit deck | settled pad levels at the register default swing, and vref |
| `MODE_victim_SENSE_EDGE` | transmit deck | a line's own step, integrated against the opening or closing edge |
| `MODE_victim_SENSE_pad` | transmit deck | a line's own unsettled pad after a launch, in V on the table grid, the whole step before the launch |
| `MODE_fext_SENSE_EDGE` | transmit deck and ladder | the same for a neighbour's step, from the line's step and the ladder's coupling |
| `MODE_aperture_density` | slicer deck | weight per s between the aperture's edges |
| `MODE_aperture_fit` | slicer deck | centre and width of the opening and the closing edge, from the window's start |
| `MODE_transfer_input`, `MODE_transfer_output` | slicer deck | each slicer's window-end difference against a held input on one grid in steps of about 12.5 mV over the range every slicer met, -150 to +150 mV (long, 25 inputs) and -250 to +250 mV (short, 41 inputs) without mismatch; the outputs of slicers 0 to 3 follow each other |
| `MODE_gain` | slicer deck | the slicers' mean small-signal gain, each about its own balance |
| `MODE_trim_code`, `MODE_trim_output`, `MODE_trim_ratio` | slicer deck, long mode | the trim's output shift and gain ratio at logical codes 0, 1, 8, 16, 24 and 31 of each side |
| `MODE_cal_difference` | slicer deck | each slicer's window-end difference with calibration asserted, less its driven transfer at zero input |
| `MODE_data_crossing` | transmit deck | the data pad's mean crossing of vref after its TX window |
| `MODE_threshold` | StrongARM deck | each StrongARM's threshold in the difference, at the mode's window-end common mode |
| `decision_delay` | slicer deck | output delay |
| `MODE_receiver`, `MODE_clock_delay` | transmit deck | pad to receiver output, TX window to clock pad crossing |
| `line_SENSE_code`, `line_SENSE_delay`, `divider`, `phase_sense` | transmit deck, long mode | the clock path |

## Characterisation

Each corner runs four decks in series, in one ngspice at a time:

| Deck | Circuit | Measures |
|---|---|---|
| slicers | `rx_slicers` with its bias, phases from inverters sized like the phase buffer | transfer, aperture, offsets, calibration's tie, trim, input load from the held-level steps, in both modes after one settle each |
| StrongARM | eight `rx_strongarm` on held capacitors, four at each mode's window-end common mode | each threshold, by bisection over ±128 mV |
| transmit, long | `tx_mux4` and `tx_driver` behind the retiming flops' timing, `tx_clock`, the long ladder and the lane's receiver with stand-ins for its bit's retimer and word divider (`lane_rx_clock`): the clock spine, the bit's delay line, divider2, phase buffer and slicers | levels, steps, pad skew, the clock path at six codes on both edges |
| transmit, short | the same TX on the short ladder, the pads' loads, and the clock spine driving the first two cells of a delay line | levels, steps, pad skew, the receiver |

Both transmit decks put stand-ins in place of blocks that only load the clock path and the slicers.
In `lane_rx_clock` the bit's retimer and word divider are replaced by gates with the same fins, models
and lengths on every phase and on `rst_sync`, and each slicer output drives the slicers deck's
sampling load. Both decks' spine (`clock_spine_gates`) carries the gate fins of its fifteen idle delay
inputs in their place. Tests in `benches/model` check both against the built netlist. The slicers stay
in the long deck, because the data pad needs their switching load: with a fixed capacitor in their place
the long pad's step tables moved by 0.7 % and the long window width by 0.04 UI at tt.

When the transmit decks' stand-ins went in, run side by side with the decks as they were, the
characterisation took 278.5, 237.3 and 219.4 CPU s at tt, ss and ff against 300.0, 273.7 and 247.7.
The slicers' figures did not move, and the clock path's delays moved by at most 0.23 ps (the old deck
moved by up to 1.5 ps between a 2 ps and a 1 ps step). The cuts that were tried and left out are in
`doc/failures.rst`.

Each mode's StrongARM thresholds and their wider search add four StrongARMs and three steps to the
StrongARM deck, and calibration's tie and the trims' settling add 24 windows to the slicers deck
(8266 time points against 7604 at every corner). The StrongARM deck runs KLU and charges each trial
through 50 ohm, so its search need not wait for the held inputs to settle. The saved decks of the
characterisation before (commit 14529ce) and after (b45dd01), rerun side by side at each corner twice
on the shared machine with the same schematics, took these CPU seconds (the lower of the two runs).
The transmit decks did not change, and theirs show how far a run moves with the machine's load.

| Deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| slicers | 51.1 | 57.3 | 56.9 | 57.5 | 54.6 | 56.9 |
| StrongARM | 1.8 | 3.7 | 1.6 | 3.7 | 1.5 | 3.6 |
| transmit, long | 56.6 | 54.9 | 49.5 | 52.3 | 56.0 | 54.7 |
| transmit, short | 8.8 | 7.0 | 7.1 | 6.7 | 6.9 | 8.4 |
| characterisation | 118.3 | 122.8 | 115.0 | 120.3 | 118.8 | 123.6 |

So the characterisation costs about 5 CPU s (4 %) more a corner, within its 180 s, and about a CPU
minute more in a whole CI run, which characterises 13 times.

The short mode's held levels at -250 and +250 mV add 12 windows to the slicers deck (8605 time points
against 8267 at tt, 4 %), about 2 CPU s a characterisation. The sampled model costs about 6 % more
instructions in the training bench (Valgrind's count over the first 150 word clocks of the short
trace's training at tt). Run side by side on the shared machine, the model bench at tt took 151.6 CPU s
against 147.8 s, and the short lane at tt 419 against 430 s.

The model bench, before and after, run side by side at each corner on the same schematics (no
mismatch, `model_bench.py --corner C`):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| window, long trace (UI) | 0.648 | 0.656 | 0.608 | 0.608 | 0.696 | 0.688 |
| window, short trace (UI) | 0.648 | 0.640 | 0.576 | 0.576 | 0.712 | 0.704 |
| eye, long trace (mV) | 334.8 | 327.7 | 189.8 | 180.7 | 437.8 | 432.7 |
| eye, short trace (mV) | 558.4 | 548.4 | 299.8 | 284.0 | 660.5 | 653.9 |
| training, long and short (word clocks) | 901, 901 | 901, 901 | 903, 902 | 903, 902 | 897, 899 | 897, 899 |

The eyes fell mostly with the trim's gain ratio at code 32, which the settled trims read 2 % lower at
tt and 3 % lower at ss. The windows at tt and ff moved by one 0.5 ps step of the sweep with the
aperture's edges, which moved by up to 0.9 ps when the aperture ran later in the deck.

The slicers run at a 3 ps largest step, where their transfer lies within 1.3 mV of a 1.5 ps run at tt
and 0.9 mV at ff. At 4 ps the run stopped at ff with 'timestep too small' on a phase edge. The transmit
decks run at 2 ps. Every deck uses KLU and keeps only the vectors that it reads. Every bench runs its
own decks in its own run folder and keeps nothing for another bench, so the model, logic and lane
benches each pay for the characterisation of their corner.
The slicers' reset request is released at 0.6 ns as in the lane, and their bias
has settled by `SLICER_SETTLE` (2.2 ns). Each held level lasts five windows, so that every slicer meets
it in a clean window, and the trim codes run four at a time, one code a slicer. The short mode also
holds -250 and +250 mV, which its pad reaches, each for six windows with the first left out, so that
the two add a whole cycle of four windows and the aperture's steps still meet the same slicers. Beyond
150 mV the transfer is nearly flat (at tt a level at 200 mV read within 5 mV of the straight line
between 150 and 250 mV), so no level is held between them. The model interpolates
the trim in magnitude between the measured codes of a side. Each group of trim codes settles for four
windows before its first held level, because the trim's currents settle more slowly than the pad: at
tt a window that began 1.5 UI after a change read up to 3 mV off its settled value. With one window,
as the deck had it before, the trim's gain ratio at codes 0 and 32 read 1.03 at ss, where the settled
run reads 0.99, and the model's eyes at ss came out 5 % high.

### The slicers' input load

The short transmit deck and the coupling tables take the four slicers as one capacitor at the pad
(`slicer_load`). It is read from the slicers deck's own transient: over 5 ps before to 25 ps after each
held-level step of 20 mV or more, the charge through the pad's 25 ohm, less the charge over the same span
one UI earlier, is what the pad and the slicers took for the step, and the median over the steps less the
pad's 150 fF is the load. The phases' edges lie about 31 ps either side of a mid-window step, so none
falls in the span, and the current that the integrating pairs draw at that point of every window cancels
against the UI before.

The load used to come from an 8 GHz AC analysis after the transient. Its operating point has every phase
low, so the tails' current has nowhere to go, and at tt each pair's drains and common node sat at 0.66 V
with its gates at vref, deep in triode, a state the slicers never reach in operation. ngspice needed gmin
stepping to find it. At ss and -20 C with the lane's mismatch seed, on the
schematics of commit 14529ce, gmin and source stepping and the transient operating point all failed
('timestep too small' at ph0) and the characterisation stopped. The same run reads the load from the
steps. Run side by side (`signoff sim signoff/trolleylink.toml model --corner C`, no mismatch, commit
ef2d97f before and after):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| input load (fF) | 19.44 | 15.88 | 16.73 | 14.64 | 23.10 | 17.19 |
| window, long trace (UI) | 0.656 | 0.656 | 0.600 | 0.600 | 0.688 | 0.688 |
| window, short trace (UI) | 0.632 | 0.640 | 0.568 | 0.576 | 0.704 | 0.704 |
| eye, short trace (mV) | 546.9 | 547.7 | 283.8 | 285.2 | 646.4 | 646.4 |
| training, long and short (word clocks) | 901, 900 | 901, 900 | 903, 903 | 903, 903 | 897, 899 | 897, 899 |
| characterisation (CPU s) | 116 | 110 | 104 | 111 | 116 | 120 |

The AC figure read 12 to 26 % above the steps', as a pair in triode shows its whole channel's
capacitance at the gate. The steps' figure moves the short pad's total capacitance (about 0.4 pF) by 1 to
1.5 %, and the windows by at most one 0.5 ps step of the sweep. At ss and -20 C the model bench gave 0.536 and 0.584 UI against
0.544 and 0.576, with the load at 14.78 fF against 17.43.

### Calibration's tie

In each mode `rx_cal` is asserted for seven windows just before the driven zero level, with the pad at
vref. The last four, one a slicer, give each slicer's window-end difference with its inputs tied, and
that less the slicer's driven transfer at zero input is `MODE_cal_difference`, which the model adds
while `rx_cal` is asserted. The first two windows after `rx_cal` rises and the first after it falls
are left out, because vref needs about a window to recover from the switches' charge (at tt the first
read up to 2.5 mV off the next). The tie and the trims' settling each add whole cycles of four windows,
so the aperture's steps meet the same slicers at the same points of their windows as before.

| Tied-to-driven difference, worst slicer and mode (mV at the integrator output) | tt | ss | ff |
|---|---|---|---|
| no mismatch | 0.11 | 0.08 | 0.13 |
| the lane's seed | 0.12 | 0.52 | 0.34 |

Referred to the pad through the slicers' gain, that is at most 0.03 mV without mismatch and 0.22 mV
with the lane's seed (slicer 2, long mode, ss). The figures come from `characterise.py --corner C`
(no seed) and `characterise.py --corner C --mismatch-seed lane`, run on the schematics at commit b45dd01.

### Any mismatch draw

Every search of the characterisation covers a draw of 4 sigma (40 mV) on every matched pair of the
integrator and the StrongARM at once. At tt such a draw on one pair alone moved a slicer's offset at
the pad by 39.9 mV (the input pair) and at most 0.5 mV (each other pair), and its StrongARM's
threshold by 40.2, 19.8 and 10.3 mV (the input pair and the two latches) and at most 1.2 mV (each
other pair). The StrongARM is searched over ±128 mV, and the held levels reach ±150 mV. The aperture
fit weighs each window by the swing that its step gave the slicer's output, so that a slicer which
mismatch has moved onto the flat part of its transfer counts for less, and it judges the fit in
volts at the integrator output. The gain (`MODE_gain`, read by the budget alone) is taken about each
slicer's own balance.

A slicer that mismatch has moved far off centre lies flat at one end of the held levels, where the
window after a large pad step can read a few mV against the trend. A fall between two held levels of
up to 2 % of the slicer's output span is pooled with its neighbour, so that the transfer still
rises, and a larger one fails.

With every pair of every slicer at 40 mV and signs that add (alter lines given to the decks from
outside the benches, on the schematics at commit 18fbbbe), the characterisation ran through at ss and
ff: offsets of -41.7 to +38.8 mV, StrongARM thresholds of -82.3 to +77.8 mV at ss and -66.8 to +63.1
mV at ff, and aperture fits that left at most 2.3 mV rms against a limit of 5 mV. At ss such a draw
lies beyond the trim, and training on the model ends with calibration flagged as failed on both dies
and both traces. At ff it trains clean, with trims of magnitude up to 27. Before the aperture's
weights, that characterisation stopped at ss on the fit (0.048 of the weight rms against 0.03), and
before the pooling at ff on a slicer whose -150 mV level read 2.4 mV above its -100 mV one.

## Benches

`benches/model/model_bench.py` is the model bench: it characterises the corner, sweeps the data
against one bit's windows in 0.5 ps steps over a UI with each slicer meeting every PRBS7 position,
and trains the link on both traces. The method of the window width is in `benches/model/window.py`.
Each window's margin is judged at the integrator's output, where the StrongARM decides: the model gives
the window's difference, its gain to an input held over the window (the sum of w_i times the transfer's
slope at v_i, times the trim's ratio), through which the 1 mV rms input noise and the neighbours' bound
pass, and its slopes against each edge, which the 1 ps rms jitter meets. A sample on the flat part of
the transfer passes little noise and carries its compressed level to each edge.
Its benches are one Verilator binary (`benches/model/model_benches.sv`), and `+bench=` names the
one that runs. `make verilator` builds it, and the logic's `tb_slice`, before any bench runs, each into
`build/verilator/KEY/`, where KEY is a hash of Verilator's version, its options and the text of every
source. The benches only look the binary up, so a bench whose sources have changed since the last
`make verilator` fails and names the target. The training bench prints each control clock's sequencer stage, status, delay code and
trims of die 1's bit 4, the bit that the lane takes, and with `--figures DIR` the model bench draws
that trace and the bathtubs of both traces into DIR.
`benches/model/lane_model.py` gives the lane its entry point,
`window_ends(parameter_file, trace, delay_code, trims, sent, neighbours, start, folder, rscale)`, which runs
one bit with the lane's own pattern, neighbour sources and codes, and returns each window's
difference, slicer, bit and offset from the bit's pad crossing. `model/budget.py PARAMS` prints the
link budget of both traces beside the model's figures and draws the bathtubs. On the model bench's
parameters at tt in the clean-clone CI run of commit 039600e the budget gives a window of 0.620 UI on
both traces, with half-eyes of 46.4 mV (long) and 99.6 mV (short) at the input, against the model's
0.640 and 0.680 UI.

`die_analog` takes bench settings from `SETTINGS`, lines of name, index and value: `restart` (a bit's
8 GHz cycles before its divider restarts), `offset` (V added at slicer 4b + k's input), `skew` (s added
to a bit's lines, at most 1.5 UI), `clock_start` (s) and `clock_absent`.

## Limits of the model

- The short trace's driver pulls up through source followers and its pad settles through the driver's
  bleed, not linearly. The model adds the measured rising and falling steps.
- The transfer is applied to each pad sample as if the pair answered at once, and it is held flat
  beyond the held levels (±150 mV long, ±250 mV short). A window whose pad lies beyond them throughout
  has no gain.
- Only the line's own transitions are sampled. The neighbours' coupling and the tails of transitions
  older than 4 UI enter as an even shift over the window.
- Every neighbour is driven like the victim; the lane's entry point puts in the lane's own sources.
  Bits 0 and 15 have one neighbour.
- The pad tables hold the mode's register default swing; another swing code gives a warning.
- Each trim code is measured on one slicer, and its shift and ratio are applied to all four.
- The clock path is measured on one bit of the spine, the bit that the lane runs; the other fifteen
  bits' delay lines are idle inputs.

## Results

The model bench ran once at each corner in the clean-clone CI run of commit 039600e, on parameters
from its own schematic runs, with no mismatch, 1 mV rms input noise and 1 ps rms on each window edge.
The short trace ran at the register default `SWING_SHORT` 15 with vref 0.23 V, the long one at
`SWING_LONG` 13 with vref 0.08 V.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| window, long trace (UI) | at least 0.35 | 0.640 | 0.584 | 0.720 |
| window, short trace (UI) | at least 0.35 | 0.680 | 0.584 | 0.736 |
| eye, long trace (mV) | | 272.4 | 165.9 | 347.9 |
| half-eyes of ones and zeros, long (mV) | | 144.3, 136.2 | 82.9, 85.3 | 186.2, 174.0 |
| eye, short trace (mV) | | 342.0 | 214.4 | 420.6 |
| training, long trace (word clocks) | at most 2000 | 900 | 903 | 897 |
| training, short trace (word clocks) | at most 2000 | 900 | 902 | 899 |
| delay code of die 1 bit 4, long and short | | 43, 51 | 54, 26 | 49, 57 |
| characterisation (CPU s) | 180 | 277 | 251 | 283 |
| whole model bench (CPU s) | | 368 | 338 | 369 |

The characterisation took more than its planned 180 CPU s at every corner in this run. Its slicers
deck took 150 to 155 CPU s and its long transmit deck 82 to 108 s, with every other bench of the run
sharing the machine, and the CPU time of a run grows with the machine's load
(`doc/attempts/ci_cpu.rst`).

Every trained trim is code 0, since no mismatch is applied (code 32 is the same state). Benches share
no results, so the model bench, both lane benches and the logic bench each run the characterisation.
At ss the short trace trains to delay code 26 and the long one to 54, while at tt and ff the short
trace's code lies 8 above the long one's. The 36 codes between are about one UI at ss, since deskew
takes the centre of the widest error-free run and the line's range there holds more than three UI.
In the same run's fault stage the planted `tx_bleed_unconnected` brought the short window at ss to
0.216 UI.

Each lane bench characterised its corner with the lane's mismatch seed, trained the link on the model
and ran the transistor lane at the trained codes. The model then ran the lane's own pattern and
neighbours at the same codes and on the same bits, and both eyes are taken about each slicer's own
threshold. Every lane run had 0 errors over 127 PRBS7 positions (`lane_long` and `lane_short`, the
same CI run):

| Trace, corner | Delay, trims | Transistor eye (mV) | Model eye (mV) | Error | Worst residual, transistors and model (mV) | Window centre, model less lane (ps) |
|---|---|---|---|---|---|---|
| long, tt | 90; 0, 34, 17, 3 | 210.4 | 194.6 | 7.52 % | 2.42, 3.87 | 0.0 |
| long, ss | 16; 0, 33, 16, 2 | 130.2 | 120.9 | 7.19 % | 3.44, 5.41 | -0.4 |
| long, ff | 47; 0, 34, 18, 4 | 242.0 | 233.4 | 3.54 % | 6.24, 4.23 | 0.0 |
| short, tt | 50; 0, 34, 17, 3 | 283.5 | 279.3 | 1.49 % | 12.38, 13.86 | -0.2 |
| short, ss | 24; 0, 33, 16, 2 | 173.0 | 198.8 | 14.89 % | 5.70, 9.06 | -1.2 |
| short, ff | 56; 0, 34, 18, 4 | 265.8 | 291.6 | 9.72 % | 25.82, 13.72 | -0.4 |
| short, ss and -20 C | 48; 0, 34, 19, 3 | 178.5 | 175.0 | 1.99 % | 21.81, 16.55 | -0.9 |

The model's long eye lies below the transistors' at every corner, and its short eye above them at ss
and ff. At ss the short trace's worst slicer is set by its ones, whose lowest lies 86.5 mV above the
threshold in the transistors against 99.4 mV in the model. In design-time runs on the schematics of
commit 1f7a633, where the model's short eye lay 17 % above the transistors' at ss, that window was a
one after a run of zeros. The model's pad sums the measured steps, and a lone one's fall there came
about 25 mV later than the lane's pad, as the driver pulls down from a level that has not settled.
The lane's own pad through the same sampled transfer read that window at 104.0 mV and the eye 8 %
above the transistors'.

On the short trace slicer 2, on the largest trim magnitude, is the worst at every corner. The model's
trim table is one set a mode with each code measured on one slicer, so its shift for slicer 2 comes
from another slicer (`doc/attempts/lane_residual_short.rst`). At ff every slicer reads below its
threshold in the transistors (-6.0 to -9.0 mV, and -25.8 mV on slicer 2), the untrimmed slicer 0 among
them, and the worst slicer's lowest one lies 132.9 mV above its threshold where its highest zero lies
369.4 mV below. The model's residuals at ff have the other sign on three slicers (+7.6 to +13.7 mV,
and -10.2 mV on slicer 2), so the model does not follow the transistors' residuals there.

### Before the sampled model

Before the model took the transfer sample by sample, its short eye lay 31.21, 59.67 and 33.42 % from
the transistors' at tt, ss and ff in the clean-clone CI run of commit 47137fd (row
`model_agreement_short`). The sampled model ran first in design-time runs on the schematics of commit
1f7a633, with the short transmit deck's clock pad terminated as in commit 091f478. The model bench
(`signoff sim signoff/trolleylink.toml model --corner C`, no mismatch) gave these figures on commit
1f7a633 as it stood (before) and with both changes (after):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| window, long trace (UI) | 0.656 | 0.688 | 0.600 | 0.632 | 0.688 | 0.744 |
| window, short trace (UI) | 0.640 | 0.736 | 0.576 | 0.648 | 0.704 | 0.768 |
| eye, long trace (mV) | 326.1 | 302.1 | 180.2 | 176.1 | 430.1 | 382.6 |
| eye, short trace (mV) | 547.7 | 407.4 | 285.2 | 239.0 | 646.4 | 489.9 |
| training, long and short (word clocks) | 901, 900 | 901, 900 | 903, 903 | 903, 901 | 897, 899 | 897, 899 |

The windows widened because each window's margin is now judged at the integrator's output, where a
sample on the flat part of the transfer passes little of the noise and carries its compressed level to
the edges' jitter.

Before the driver's pad bleed, the short trace missed its window at ss (0.280 UI). Its open pad crept
up as the pull-up's source followers cut off, and at ss the budget (`model/budget.py`) found 189 mV
of ISI against a main cursor of 329 mV. No single vref and no swing code reached 0.35 UI there. The
attempts, with the vref sweep, are in `doc/attempts/window_short.rst`.

![bathtubs at tt](../doc/figures/bathtub_tt.png)

![training of the long trace at tt](../doc/figures/training_long_tt.png)
