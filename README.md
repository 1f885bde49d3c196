# trolleylink

trolleylink is a die-to-die data slice for ASAP7 at 0.7 V. Each bit runs single-ended NRZ at
16 Gb/s over an interposer trace, and the slice forwards an 8 GHz clock beside its bits. The
receiver is a clocked integrating receiver: for one UI it integrates the pad voltage minus a
reference onto a reset capacitor pair, and a StrongARM decides at the end of the window. The
window averages noise, crosstalk and ISI, and its position is set per bit by a trained delay line,
so the 4 mm trace needs no equaliser. One netlist serves a short placement (0.5 mm, unterminated)
and a long one (4 mm, terminated by the receiver).

This repository holds one bit lane in transistors with its whole receive clock path, the channel
models, and the lane's benches. The control logic and the real-number model of the 16-bit slice
are not built yet (see `signoff/pending`).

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
(`tx_serialiser`, `tx_clock`, `rx_slicers`, `delay_line`, `clock_path`, `rx_bit`, `lane`). The channel
is a set of coupled RLGC ladders written by `trolleylink/channel.py`.

## Results

Every figure below comes from the schematic netlists (no layout is drawn) in the CI run of
`make test`, which runs `signoff run signoff/trolleylink.toml`. The lane feeds PRBS7 through pads and
the long trace with both neighbours switching, and compares the received bits with those sent. It
takes its delay code from a short transistor sweep of the clock path, with the trim codes at zero and
no mismatch. A transient run is silent, so the bit count is a count of bits simulated, not an error
rate.

Lane on the long trace, both neighbours switching (bench `lane_long`, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 |
| bits compared (all 127 PRBS7 positions) | at least 127 | 176 | 176 | 176 |
| eye height, worst integrator at the window end (mV) | at least 30 | 224.9 | 128.6 | 312.2 |
| energy, TX, RX and clock path (pJ/bit) | at most 0.9 at tt | 0.219 | 0.199 | 0.262 |
| pad-to-decision latency (UI) | at most 1.8 (stretch) | 1.356 | 1.494 | 1.308 |
| delay code chosen by the bench's sweep | | 53 | 66 | 59 |
| TX swing code | | 11 | 15 | 9 |

The energy at tt splits into 0.080 pJ for the data TX, 0.086 pJ for the forwarded clock's TX,
0.017 pJ for the slicers, retimer and word divider, and 0.036 pJ for the receive clock path (clock
receiver, delay line, divider2 and phase buffers).

Clock path (bench `delay`, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| largest delay-line step (ps) | at most 3 at ss | 1.47 | 2.07 | 1.29 |
| delay-line range (ps) | at least 70 at ff | 164.4 | 216.9 | 131.3 |
| reversals, both edges | 0 | 0 | 0 | 0 |
| 8 GHz duty error over every code (ps) | at most 1 | 0.12 | 0.20 | 0.43 |
| quadrature error of the 4 GHz phases (ps) | at most 2 | 0.97 | 1.33 | 0.99 |
| rising against falling step (%) | at most 10 (stretch) | 8.9 | 7.6 | 12.6 |

Blocks (benches `retimer`, `tx_serialiser` and `rx_integrator`, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| retimer, worst setup or hold of any rank (ps) | at least 20 | 59.7 | 52.4 | 64.5 |
| tx_mux4, worst input margin to its window (ps) | at least 20 | 79.6 | 84.1 | 76.3 |
| integrator window-end common mode, long (mV) | 100 to 250 | 148.5 | 127.9 | 158.4 |
| integrator pair headroom at 10 mV input, long (mV) | at least 0 | 59.9 | 15.1 | 76.8 |
| integrator pair headroom at 10 mV input, short (mV) | at least 0 | 157.8 | 113.5 | 174.3 |
| integrator gain, long (V/V per UI) | at least 2 | 3.40 | 2.24 | 4.45 |

The rising and falling steps of the delay line differ by 12.6 % at ff, over the delay cell's 10 %
budget. That row is a stretch row and stands in `signoff/pending`. The short trace, the offset
calibration, the logic and the model are not built yet, so their rows are open.

The eye below is from `make lane` (schematic, long trace, tt).

![eye at the RX pad and at the integrator outputs](doc/figures/eye_long_tt.png)

The channel's loss and crosstalk (`make figures`, the RLGC model):

![channel loss and crosstalk](doc/figures/channel_loss.png)

## Getting started

The machine needs ngspice, xschem, GNU make, Python 3.11 with venv, the ASAP7 kit under `$PDK_ROOT`
and `signoff`, the sign-off command. The project needs `signoff` to sign off; only a run whose last
line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Two commands do the whole set-up on a fresh machine:

```
bash .ci/run          # installs the Python packages, builds from source, passes the tests
make lane             # the lane at tt on the long trace: prints its figures, writes doc/figures/eye_long_tt.png
```

The test command is `make test`. It runs the project's tests (`pytest` on `tests/` and `benches/`),
then `signoff run signoff/trolleylink.toml` whole, and prints the open items. A whole CI run took 26 minutes 58 seconds on 8 cores (173 CPU minutes), most of it in the three
lane runs, which take 22 to 25 minutes each with two ngspice processes.

Other runs:

| Command | Run |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlists/` |
| `make channel` | RLGC ladders of both traces into `build/channel/` |
| `make sim DECK=benches/rx/rx_integrator.sp CORNER=ss` | one deck at one corner |
| `make figures` | the channel loss plot |
| `signoff sim signoff/trolleylink.toml delay --corner ff` | one sign-off bench at one corner |
| `make crossed` | the TX and retimer benches at the four crossed corners, outside CI (`doc/crossed_corners.rst`) |

## Documents

- `doc/datasheet.rst`: operating conditions, ports and block figures of the lane
- `doc/design_review.rst`: the findings of the plan's review, their fixes and the runs that cover them
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/crossed_corners.rst`: the block benches at the crossings of supply, temperature and R and C that the corners leave out
- `signoff/pending`: everything not met or not built yet
