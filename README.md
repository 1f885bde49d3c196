# trolleylink

trolleylink is a die-to-die data slice for ASAP7 at 0.7 V. Each bit runs single-ended NRZ at
16 Gb/s over an interposer trace, and the slice forwards an 8 GHz clock beside its bits. The
receiver is a clocked integrating receiver: for one UI it integrates the pad voltage minus a
reference onto a reset capacitor pair, and a StrongARM decides at the end of the window. The
window averages noise, crosstalk and ISI, and its position is set per bit by a trained delay line,
so the 4 mm trace needs no equaliser. One netlist serves a short placement (0.5 mm, data unterminated)
and a long one (4 mm, terminated by the receiver).

This repository holds one bit lane in transistors with its whole receive clock path, the channel
models, the slice's control logic in SystemVerilog, and a real-number model of the whole 16-bit slice
on which the logic trains. The logic has not been through the OpenROAD flow yet (see
`signoff/pending`).

```
 TX die                                                                   RX die
 tx_d8 --> 4 x tx_mux2 --> 4 x tx_retime --> tx_mux4 --> tx_driver ==data trace==> rx_termination
  (2 GHz)     (2 GHz)        (4 GHz phases)   (window k)                                  |
                                                                     4 x rx_integrator <--+-- vref
 1010 ----------------------------------> tx_mux4 --> tx_driver ==clock trace==+        |
                                           (copy)      (copy)                   |   4 x rx_strongarm
                                                                                |        |
        clock_receiver <--------------------------------------------------------+   rx_retimer --> rx_d8
              |                                                                          ^   (2 GHz)
        delay_line (7-bit code) --> divider2 --> phase_buffer --> ph0..ph3 to slicers    |
                                        |                                                |
                                        +--> word_divider --> bit 2 GHz, 500 MHz word ----+
```

Leaf cells are xschem schematics in `cells/`, built on the kit's BSIM-CMG devices through our own
symbols in `cells/symbols/`. The levels above them are SPICE subcircuits in `spice/`
(`tx_serialiser`, `tx_clock`, `rx_slicers`, `delay_line`, `rx_bit`, `lane`). The channel is a set of
coupled RLGC ladders written by `trolleylink/channel.py`. The logic is in `rtl/` (`doc/logic.rst`) and
the model in `model/` (`model/README.md`).

## Results

Every figure below comes from the clean-clone CI run of commit 039600e (`make test`, which runs
`signoff run signoff/trolleylink.toml`), unless its sentence names another run. Transistor figures
are from the schematic netlists (no layout is drawn). The lane characterises the model at its corner
with its own mismatch seed, trains the link on the model with the logic, and then runs the transistor
lane on the codes that the logic chose: the delay code from deskew, the four trim codes from offset
calibration, and the long mode's register default swing code. It feeds PRBS7 through pads and the
long trace with both neighbours switching, and compares the received bits with those sent. A
transient run is silent, so the bit count is a count of bits simulated, not an error rate.

Lane on the long trace, both neighbours switching, mismatch on (bench `lane_long`, schematic). Each
slicer's eye is taken about its own StrongARM threshold, and each slicer's residual is the centre of
its window-end eye against that threshold, referred to the pad through the slicer's own measured
transfer and trim:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 |
| bits compared | at least 127 | 136 | 128 | 136 |
| PRBS7 positions compared | at least 127 | 127 | 127 | 127 |
| eye height, twice the smaller half-eye of the worst slicer (mV) | at least 30 | 210.4 | 130.2 | 242.0 |
| eye opening of the same slicer (mV) | | 256.3 | 141.7 | 339.4 |
| worst slicer's residual at the pad (mV) | at most 8 (own row) | 2.42 | 3.44 | 6.24 |
| energy, TX, RX and clock path (pJ/bit) | at most 0.9 at tt | 0.282 | 0.222 | 0.343 |
| pad-to-decision latency (UI) | at most 1.8 (stretch) | 1.657 | 1.887 | 1.493 |
| model eye against the transistors' (%) | at most 20 | 7.52 | 7.19 | 3.54 |
| delay code from deskew on the model | | 90 | 16 | 47 |
| trim codes from calibration on the model | | 0, 34, 17, 3 | 0, 33, 16, 2 | 0, 34, 18, 4 |
| TX swing code (register default) | | 13 | 13 | 13 |

The energy at tt splits into 0.088 pJ for the data TX, 0.095 pJ for the forwarded clock's TX,
0.023 pJ for the slicers, retimer and word divider, and 0.076 pJ for the receive clock path (clock
receiver with its spine, delay line, divider2 and phase buffers).

The latency stretch row, which gates nothing, reads 1.887 UI at ss, over its 1.8 UI. It read 1.797 UI
on the trim with a sign unit, where deskew chose delay code 86 at ss against 16 now.

Lane on the short trace, unterminated, the same netlist and script with the mode register cleared,
the short mode's swing code 15 and Vref 0.23 V, mismatch on (bench `lane_short`, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 |
| bits compared | at least 127 | 128 | 136 | 136 |
| PRBS7 positions compared | at least 127 | 127 | 127 | 127 |
| eye height, twice the smaller half-eye of the worst slicer (mV) | | 283.5 | 173.0 | 265.8 |
| worst slicer's residual at the pad (mV) | at most 8 (own row, open) | 12.38 | 5.70 | 25.82 |
| energy, TX, RX and clock path (pJ/bit) | at most 0.9 at tt | 0.255 | 0.207 | 0.321 |
| pad-to-decision latency (UI) | | 1.635 | 1.856 | 1.510 |
| model eye against the transistors' (%) | at most 20 (own row) | 1.49 | 14.89 | 9.72 |
| delay code from deskew on the model | | 50 | 24 | 56 |

The forwarded clock's line is terminated in both modes, which costs the short trace 0.041 pJ/bit at
tt against an open line and keeps its clock's duty within the limit (below). The short trace's
residual is open at tt and ff. Slicer 2, on the largest trim code, is the worst at every corner, and
the model's trim table is one set a mode with each code measured on one slicer, so the logic trains
slicer 2 on another slicer's bit 4. At ff every slicer reads below its threshold, the untrimmed one
too, as the short pad's lone ones arrive much weaker than its lone zeros
(`doc/attempts/lane_residual_short.rst`).

At ss and -20 C, where the pad's input switch is weakest, the short lane carries 136 bits over 127
PRBS7 positions with no error on the codes trained on the model there, with an eye of 178.5 mV (own
rows `review_h2_errors_short_cold` and `review_h2_positions_short_cold`, bench `lane_short`,
schematic).

At the short mode's top swing code the unterminated line rings by at most 1.46, 1.49 and 1.39 % over
its settled level at tt, ss and ff, and 1.62 % at ss and -20 C. The furthest that the pads or the
pair's gates go below ground is 66.9, 53.5 and 77.6 mV, and their highest point stays more than
200 mV under vdd (bench `pad_short`, schematic; rows at most 10 % and 100 mV).

Model of the slice (bench `model`, model on parameters from schematic runs at the same corner, no
mismatch, 1 mV rms input noise and 1 ps rms jitter on each window edge):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| window width at 1e-12, long trace (UI) | at least 0.35 | 0.640 | 0.584 | 0.720 |
| window width at 1e-12, short trace (UI) | at least 0.35 | 0.680 | 0.584 | 0.736 |
| training, long trace (word clocks) | at most 2000 | 900 | 903 | 897 |
| training, short trace (word clocks) | at most 2000 | 900 | 902 | 899 |

The model applies each slicer's transfer, held to +-150 mV in the long mode and +-250 mV in the
short, to the pad sample by sample over the aperture, and judges each window at the integrator's
output (`model/README.md`).

The unterminated short-trace pad settled too slowly at ss for its window (0.280 UI on the model) until the
driver got a 1.5 kohm pad bleed, which holds the pull-up's source followers in conduction. The
attempts that led there are in `doc/attempts/window_short.rst`.

Offset calibration (bench `offset`, schematic, 16 mismatch seeds of 10 mV sigma and the named case
`side_gap`, each with all four slicers, the trim found by the logic's calibration module, at each mode's
own Vref: 0.08 V long, 0.23 V short). The residual is judged at the far end of its measured bracket.
The range and step rows come from runs before any mismatch is applied. Each cell gives the long mode,
then the short:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| residual offset after trim, worst (mV) | at most 8 | 3.97, 3.98 | 3.13, 3.73 | 3.32, 3.35 |
| offset before trim, worst (mV) | | 26.3, 26.5 | 30.0, 29.9 | 25.4, 25.4 |
| threshold at code 0 less code 32 under mismatch, worst (mV) | | 0.18, 0.18 | 0.16, 0.14 | 0.10, 0.10 |
| trim range, smaller side, no mismatch (mV) | at least 50 | 56.4, 55.7 | 66.2, 63.6 | 51.8, 51.7 |
| largest trim step, no mismatch (mV) | at most 4 | 2.86, 3.12 | 3.15, 3.48 | 2.93, 3.04 |
| tied against driven threshold, no mismatch (mV) | at most 0.5 (own row) | 0.16, 0.21 | 0.10, 0.15 | 0.12, 0.15 |

Logic (bench `logic`, on the model at tt): 0 failures over 34 cases, with the long and short traces
trained, the clock-to-data phase swept over a UI, staggered resets, unequal word-clock phases,
calibration beyond the trim and every time-out (`doc/logic.rst`).

Clock path (bench `delay`, schematic, the receiver loaded by the spine and fifteen more delay lines,
each mode at its own register swing code and trace; the line swept in the long mode, the short mode's
half periods decomposed from that sweep and its own receiver runs; each cell of the duty and
quadrature rows gives the long mode, then the short):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| largest delay-line step (ps) | at most 3 at ss | 1.44 | 2.06 | 1.24 |
| delay-line range (ps) | at least 70 at ff | 164.5 | 217.1 | 131.5 |
| reversals, both edges | 0 | 0 | 0 | 0 |
| 8 GHz duty error over the codes (ps) | at most 1 | 0.59, 0.51 | 0.34, 0.61 | 0.64, 0.25 |
| quadrature error of the 4 GHz phases (ps) | at most 2 | 0.97, 0.94 | 0.56, 0.85 | 0.98, 0.58 |
| rising against falling step (%) | at most 10 (stretch) | 4.6 | 7.5 | 4.2 |

Blocks (benches `retimer`, `tx_serialiser` and `rx_integrator`, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| retimer, worst setup or hold of any rank (ps) | at least 20 | 64.2 | 58.5 | 68.0 |
| tx_mux4, worst input margin to its window (ps) | at least 20 | 79.6 | 84.1 | 76.4 |
| integrator window-end common mode, long (mV) | 100 to 250 | 149.3 | 132.9 | 160.5 |
| integrator pair headroom at 10 mV input, long (mV) | at least 0 | 107.5 | 57.7 | 125.8 |
| integrator pair headroom at 10 mV input, short (mV) | at least 0 | 205.8 | 156.9 | 223.5 |

With the slicer's nets at twice their wire load every binding row holds, and with every net doubled
the delay line's step, duty and quadrature and the serialiser's bit order miss at ss (`make wireload`,
schematic, outside CI; `doc/wire_loads.rst`). That study ran before calibration's tie moved ahead of
the pad's pass gate, before the trim lines got their copies of the pair and before the sign-magnitude
trim, and has not been rerun.
Three planted faults, two in circuits and one in the logic, are each caught by a row of the same
sign-off run, each circuit fault at the one corner where it shows (`doc/faults.rst`).

With a mismatch seed other than the lane's, the model trains clean at ss on all 16 seeds of the
offset bench on both traces, and the transistor lane carries PRBS7 with no error on the two with
the largest offsets (`make seeds`, `doc/mismatch_seeds.rst`).

The eye below is from `make lane` (schematic, long trace, tt).

![eye at the RX pad and at the integrator outputs](doc/figures/eye_long_tt.png)

The short trace's eye at tt comes from `make lane-short` (schematic):

![eye of the short trace at tt](doc/figures/eye_short_tt.png)

The bathtubs of both traces and the training trace of the long one come from `make bathtub` (the
model at tt):

![bathtubs at tt](doc/figures/bathtub_tt.png)

![training of the long trace at tt](doc/figures/training_long_tt.png)

The channel's loss and crosstalk (`make figures`, the RLGC model):

![channel loss and crosstalk](doc/figures/channel_loss.png)

## Getting started

The machine needs ngspice, xschem, Verilator, Icarus Verilog, GNU make, Python 3.11 with venv, the
ASAP7 kit under `$PDK_ROOT` and `signoff`, the sign-off command. The project needs `signoff` to sign
off; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.

Two commands do the whole set-up on a fresh machine:

```
bash .ci/run          # installs the Python packages, builds from source, passes the tests
make lane             # the lane at tt on the long trace: prints its figures, writes doc/figures/eye_long_tt.png
```

The test command is `make test`. It runs the project's tests (`pytest` on `tests/` and `benches/`),
then `signoff run signoff/trolleylink.toml` whole, and prints the open items. The clean-clone CI run
of commit 039600e took 50.4 minutes on 8 cores and 262.1 CPU minutes, which `.ci/run` prints at its
end. That is over the plan's 150 CPU minutes (`doc/attempts/ci_cpu.rst`). The offset bench takes 25
to 28 CPU minutes a corner of that, and the seven lane runs 10.9 to 13.9 CPU minutes each, one ngspice
process apiece. The CPU time of a run depends on how busy the machine is. The lane runs took 4.8 to
5.9 CPU minutes each in the clean-clone run of commit df217f2, while `lane_long` at ss took 10.6 CPU
minutes alone on the machine on the old trim and 10.8 on the new one.

Other runs:

| Command | Run |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlists/` |
| `make channel` | RLGC ladders of both traces into `build/channel/` |
| `make verilator` | the Verilator builds of the model benches and the logic's slice bench into `build/verilator/`, which the benches look up |
| `make verilator-slice` | the slice bench's Verilator build alone, which the planted logic fault's copy remakes |
| `make lane` | the lane at tt on the long trace, with its eye plot |
| `make lane-short` | the lane at tt on the short trace, with its eye plot |
| `make pad CORNER=ss` | the short trace's pad and input-gate excursions at the top swing code |
| `make model CORNER=ss` | the model bench at one corner: characterisation, windows, training |
| `make bathtub` | the model bench at tt, with the bathtub and training-trace plots |
| `make logic` | the logic's lint, module benches, reset test and closed-loop cases on the model |
| `make logic-synth` | generic synthesis of `rtl/` with Yosys and read_slang |
| `make delay CORNER=ss` | the clock-path bench at one corner |
| `make offset CORNER=ss` | the offset bench at one corner |
| `make retimer`, `make serialiser`, `make integrator`, `make trim`, `make startup` | the block benches at `CORNER` |
| `make sim DECK=benches/rx/rx_integrator.sp CORNER=ss` | one deck at one corner |
| `make figures` | the channel loss plot |
| `make crossed CROSSED="delay"` | block benches at the four crossed corners, outside CI (`doc/crossed_corners.rst`) |
| `make wireload` | every margin bench at tt, ss and ff with the slicer nets and then every net at twice its wire load, outside CI (`doc/wire_loads.rst`) |
| `signoff sim signoff/trolleylink.toml delay --corner ff` | one sign-off bench at one corner |

## Documents

- `doc/datasheet.rst`: operating conditions, ports and figures of the lane and its blocks
- `doc/logic.rst`: the slice logic, its bring-up sequence, registers and bench
- `model/README.md`: the real-number model, its characterisation and its results
- `doc/design_review.rst`: the findings of the reviews, their fixes and the runs that cover them
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/crossed_corners.rst`: the block benches at the crossings of supply, temperature and R and C that the corners leave out
- `doc/wire_loads.rst`: every margin with the slicer nets' and then every net's wire load doubled
- `doc/faults.rst`: the planted faults and the rows that catch them
- `doc/mismatch_seeds.rst`: the model trained on the offset bench's 16 mismatch seeds, and the lane on two of them
- `doc/attempts/`: the recorded attempts on rows that stay open
- `signoff/pending`: everything not met or not built yet
