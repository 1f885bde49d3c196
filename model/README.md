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

The integrator's pair compresses the pad as it arrives, not the window's average, and on the short
trace the pad swings from about -230 to +210 mV about vref, well past the pair's linear range. So
each slicer k takes the held input that gives the same output as the pad it saw:

    a_k = W * F_k^-1( (1/W) * sum over samples i of w_i * F_k(v_i + c) )

The samples lie 2 ps apart across the aperture, out to three edge widths. v_i is the level of the last
bit less vref plus the unsettled pad P of each of the line's own transitions of the last 6 UI, w_i
the aperture's weight there (a normal step at each edge, with the fitted centres and widths), W the
sum of the w_i, and c = (a - sum of w_i * v_i) / W spreads what the linear sum holds beyond the
samples (the neighbours and older tails) evenly over the window. For a straight transfer a_k = a,
and a window with no transition in the last 6 UI keeps a. For example, with a gain of 3 that clips
at 150 mV and a rise from -80 to +80 mV a quarter into the window, a is 40 mV but a_k is 25 mV.

The integrator's window-end difference is

    y_k = r(trim) * F_k(a_k) + s(trim)

with F_k slicer k's own large-signal transfer in the mode, which carries its offset, and s and r the
trim's output shift and gain ratio. The logic drives the trim cells' pins, which hold the magnitude
inverted while the side bit is set, and `die_analog` turns them back into the logical code (bit 5 the
side, bits 4:0 the magnitude) before the integrators see them. With `rx_cal` asserted a is zero. The StrongARM
decides y_k above its threshold and shows it after the measured decision time. Window k opens at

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
| `model_channel` | `model_channel.sv` | pad of one line and its neighbours, integrated over a window |
| `model_integrator` | `model_integrator.sv` | the slicer's own large-signal transfer and the trim |
| `model_strongarm` | `model_strongarm.sv` | decision against the threshold |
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
| `MODE_fext_SENSE_EDGE` | transmit deck and ladder | the same for a neighbour's step, from the line's step and the ladder's coupling |
| `MODE_victim_SENSE_pad` | transmit deck | a line's own unsettled pad after a launch, in V on the table grid |
| `MODE_aperture_density` | slicer deck | weight per s between the aperture's edges |
| `MODE_aperture_fit` | slicer deck | centre and width of the opening and the closing edge from the window's start |
| `MODE_transfer_input`, `MODE_transfer_output` | slicer deck | each slicer's window-end difference against a held input on one grid of 25 inputs over the range every slicer met, -150 to +150 mV without mismatch; the outputs of slicers 0 to 3 follow each other |
| `MODE_gain` | slicer deck | small-signal gain of the mean slicer |
| `MODE_trim_code`, `MODE_trim_shift`, `MODE_trim_ratio` | slicer deck, long mode | the trim's input shift and gain ratio at logical codes 0, 1, 8, 16, 24 and 31 of each side |
| `MODE_data_crossing` | transmit deck | the data pad's mean crossing of vref after its TX window |
| `threshold`, `decision_delay` | StrongARM deck, slicer deck | each StrongARM's threshold in the difference, output delay |
| `MODE_receiver`, `MODE_clock_delay` | transmit deck | pad to receiver output, TX window to clock pad crossing |
| `line_SENSE_code`, `line_SENSE_delay`, `divider`, `phase_sense` | transmit deck, long mode | the clock path |

## Characterisation

Each corner runs four decks in series, in one ngspice at a time:

| Deck | Circuit | Measures |
|---|---|---|
| slicers | `rx_slicers` with its bias, phases from inverters sized like the phase buffer | transfer, aperture, offsets, trim, input load, in both modes after one settle each |
| StrongARM | four `rx_strongarm` on held capacitors | each threshold, by bisection |
| transmit, long | `tx_mux4` and `tx_driver` behind the retiming flops' timing, `tx_clock`, the long ladder and the lane's own receiver `lane_rx`: the clock spine with its fifteen idle delay inputs, the bit's delay line, divider2, phase buffer, slicers, retimer and word divider | levels, steps, pad skew, the clock path at six codes on both edges |
| transmit, short | the same TX on the short ladder, the pads' loads, and the clock spine driving the first two cells of a delay line | levels, steps, pad skew, the receiver |

The slicers run at a 3 ps largest step. At 4 ps their figures moved by under 0.1 mV against a 1 ps run,
but the run stopped at ff with 'timestep too small' on a phase edge. The transmit decks run at 2 ps with
KLU, as the lane does. Every bench runs its own decks in its own run folder and keeps nothing for
another bench, so the model, logic and lane benches each pay for the characterisation of their corner.
The slicers' reset request is released at 0.6 ns as in the lane, and their bias
has settled by `SLICER_SETTLE` (2.2 ns). Each held level lasts five windows, so that every slicer meets
it in a clean window, and the trim codes run four at a time, one code a slicer. The model interpolates
the trim in magnitude between the measured codes of a side.

## Benches

`benches/model/model_bench.py` is the model bench: it characterises the corner, sweeps the data
against one bit's windows in 0.5 ps steps over a UI with each slicer meeting every PRBS7 position,
and trains the link on both traces. The method of the window width is in `benches/model/window.py`.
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
difference, input, slicer, bit and offset from the bit's pad crossing. The model's divider can start a
cycle of the 8 GHz clock away from the transistors', which hands each slicer, with its own offset and
trim, the bits of the slicer two along (the short trace at ss). The lane then restarts the model's
divider a cycle later, and it stops with an error if the slicers still take other bits. `model/budget.py PARAMS` prints the
link budget of both traces beside the model's figures and draws the bathtubs.

`die_analog` takes bench settings from `SETTINGS`, lines of name, index and value: `restart` (a bit's
8 GHz cycles before its divider restarts), `offset` (V added at slicer 4b + k's input), `skew` (s added
to a bit's lines, at most 1.5 UI), `clock_start` (s) and `clock_absent`.

## Limits of the model

- The short trace's driver pulls up through source followers and its pad settles through the driver's
  bleed, not linearly. The model adds the measured rising and falling steps, which misses a lone one's
  fall by up to 30 mV in its last 20 ps at ss.
- The transfer is measured from -150 to +150 mV and held beyond, so a settled zero on the short trace
  reads about 10 % small at the integrator.
- The transfer is applied to the pad sample by sample as if the pair answered at once. At ss the
  lane's windows still read 10 to 15 mV below that on their ones side.
- Every neighbour is driven like the victim; the lane's entry point puts in the lane's own sources.
  Bits 0 and 15 have one neighbour.
- The pad tables hold the mode's register default swing; another swing code gives a warning.
- Each trim code is measured on one slicer, and its shift and ratio are applied to all four.
- The clock path is measured on one bit of the spine, the bit that the lane runs; the other fifteen
  bits' delay lines are idle inputs.

## Results

The model bench ran at tt and ss in design-time runs on parameters from its own schematic runs, with no
mismatch, 1 mV rms input noise and 1 ps rms on each window edge. The short trace ran at the register
default `SWING_SHORT` 15 with vref 0.23 V, the long one at `SWING_LONG` 13 with vref 0.08 V. The first
figure of each pair is the window average compressed as a whole (the model before the pad was
compressed sample by sample), the second the model as it stands, both on the same parameter file. The
first figures equal those of the clean-clone CI run. ff was not run again.

| Figure | Limit | tt | ss |
|---|---|---|---|
| window, long trace (UI) | at least 0.35 | 0.656, 0.584 | 0.616, 0.592 |
| window, short trace (UI) | at least 0.35 | 0.688, 0.448 | 0.616, 0.504 |
| eye, long trace (mV) | | 342.4, 317.5 | 202.1, 195.8 |
| eye, short trace (mV) | | 562.2, 409.9 | 315.8, 245.7 |
| training, long trace (word clocks) | at most 2000 | 901, 901 | 902, 903 |
| training, short trace (word clocks) | at most 2000 | 901, 900 | 903, 903 |
| delay code of die 1 bit 4, long and short | | 38 and 91, 38 and 42 | 50 and 56, 50 and 55 |
| window and training benches (CPU s) | | 99, 127 | 102, 127 |

Every trained trim is code 32 (side 1, magnitude 0), since no mismatch is applied. The
characterisation's decks did not change. In the CI run it took 242, 237 and 251 CPU s at tt, ss and
ff, so it still misses its 180 CPU s, because the transmit deck runs the lane's whole receiver. The
unsettled pad tables add well under a CPU second. The benches of a corner share its decks where they
are the same, so each of these runs was paid once in CI.

The lane characterised each corner with its mismatch seed, trained the link on the model and ran the
transistor lane at the trained codes. The model then ran the lane's own pattern and neighbours at the
same codes. The short trace at ss was compared on the transistor run that the earlier model had
trained (delay 56, trims 32, 33, 15 and 2). The earlier model's error is given on the same transistor
run, with the slicers matched.

| Trace, corner | Transistor eye (mV) | Model eye (mV) | Error | Earlier model's error |
|---|---|---|---|---|
| long, tt | 231.9 | 207.7 | -10.5 % | +4.9 % |
| long, ss | 121.0 | 121.4 | +0.3 % | +12.1 % |
| short, tt | 296.7 | 297.9 | +0.4 % | +23.4 % |
| short, ss | 165.7 | 194.4 | +17.3 % | +46.4 % |
| short, ff | 292.4 | 332.1 | +13.6 % | +38.4 % |

The worst slicer was slicer 2 in every run. At tt its half-eyes of ones and zeros were 148.3 and
338.0 mV on the short trace against the model's 148.9 and 210.1 mV, and 116.0 and 204.6 mV on the
long trace against 103.8 and 147.1 mV. The windows' offsets from the pad crossing agreed within
0.9 ps. On the long trace the window average compressed as a whole still reads the lane's integrators
closer (7.9 against 12.0 mV rms over every window at tt), which suggests that part of the held
transfer's compression comes from the integrator's outputs rather than from the pair's inputs.

Before the driver's pad bleed, the short trace missed its window at ss (0.280 UI). Its open pad crept
up as the pull-up's source followers cut off, and at ss the budget (`model/budget.py`) found 189 mV
of ISI against a main cursor of 329 mV. No single vref and no swing code reached 0.35 UI there. The
attempts, with the vref sweep, are in `doc/attempts/window_short.rst`.

The bathtubs and the training traces come from the model bench at tt in the design-time run above,
with the pad compressed sample by sample.

![bathtubs at tt](../doc/figures/bathtub_tt.png)

![training of the long trace at tt](../doc/figures/training_long_tt.png)
