# quillane

quillane is a 16 Gb/s NRZ receiver slice on IHP SG13G2. It takes a differential signal at two
pads and delivers 16 streams at 1 Gb/s, then 64 bits at 250 MHz through CMOS TSPC stages, on
the way to a 128-bit word at 125 MHz. The front end and every circuit above 1 GHz are npn13G2
HBT CML stages on a 2.5 V supply (vcc). The converters and TSPC stages are CMOS on 1.2 V (vdd).
It is rated from -25 to 85 °C. Its CTLE boost is meant to adapt all the time, so a link trained
cold stays open as the board warms. Release 0.1, this tree, is the receiver's data path as
first-cut transistor circuits with their benches, and the whole lane on transistors carrying
PRBS7 through the channel. The training logic, the lane model and the IBIS-AMI model come in
later releases.

## Block diagram

```
pad_p/n ─ input_termination ─ ctle (2 × ctle_stage) ─ slicer_bank ─┬ even, odd 8 Gb/s ─ demux_rank1 ─ demux_rank2 ─ demux_rank3 ─ 16 × cml_to_cmos ─ TSPC 1:4 ─┐
                                                                   └ error 8 Gb/s ─ error_decimator 1 Gb/s ─ cml_to_cmos ─ TSPC 1:4 ──────────────────────┤
clk8_p/n ─ clock_buffer ─┬ slicer_bank                                                           64 data + 4 error bits at 250 MHz ─ rx_logic (not built yet)
                         └ divider_rank1 4 GHz ─ divider_rank2 2 GHz ─ divider_rank3 1 GHz ─ cml_to_cmos ─ clock_driver ─ tspc_divider ─ clock_driver 250 MHz
iref ─ bias_generator ─ bias_tail to every CML block, bias_cmos to the converters
```

Each leaf block is one hand-written subcircuit in `spice/`, sized from the device tables in
`tables/`. The levels, bias units and bit order between blocks are in `doc/levels.rst`, the
stream table in `doc/stream_map.rst`, and each block's design in `doc/`.

The whole lane has no DC operating point in ngspice, so the lane deck starts from a power-up,
as the silicon does: every supply ramps from 0 V with reset held and the clock still, the
board coupling carries its settled charge from the start, and the clock starts 20 ns later,
once both bias lines have settled (`doc/lane.rst`).

## Results

Every figure below is from the schematic (no block is drawn yet) at the corners named. "CI's
`signoff run`" is `make check` on a clean clone of this tree (`build/signoff/quillane`), whose
lane and block figures agree with the runs named here. The lane's figures are from `make lane`
(run folder `build/lane/typical`) and from
`signoff sim signoff/quillane.toml lane --corner slow` and `--corner fast` (folders
`build/lane/slow` and `build/lane/fast`), with every leaf block on transistors. Block figures
name their run in the last column, each a `signoff sim` run of that bench at the three
corners. The specification's limits are in `signoff/quillane.limits.toml`, and the project's
own rows in `signoff/quillane.toml`.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Lane errors, every block on transistors | 0 in 236 bits | 0 in 236 bits | 0 in 236 bits | 0 in at least 127 bits | schematic, lane |
| Slicer-input eye height | 438.9 mV | 368.8 mV | 496.0 mV | at least 50 mV at slow | schematic, lane |
| Slicer-input eye width | 0.842 UI | 0.810 UI | 0.841 UI | at least 0.3 UI at slow | schematic, lane |
| Energy per bit | 7.55 pJ/bit | 6.89 pJ/bit | 8.22 pJ/bit | at most 18 pJ/bit at typical (stretch 10) | schematic, lane |
| Pad mean differential voltage | 1.84 mV | 1.91 mV | 1.76 mV | within ± 5 mV (project) | schematic, lane |
| Bias lines within 1%, from power-up | 12.6 ns | 15.2 ns | 11.7 ns | at most 20 ns (project) | schematic, lane |
| Errors at stream 0's TSPC outputs | 0 | 0 | 0 | 0 (project) | schematic, lane |
| CPU time of the lane bench | 1326 s | 1293 s | 1544 s | | lane, 20 ns of power-up and 350 UI, one thread each, three run side by side |
| Channel loss at 8 GHz | 14.00 dB | 16.01 dB | 12.31 dB | 14 / 16 / 12.3 ± 0.1 dB | RLGC bench part, channel deck, `build/h_infra/channel_all` |
| Return loss, 10 MHz to 8 GHz | 8.87 dB | 8.33 dB | 9.32 dB | at least 8 dB | schematic, rl deck, `build/h_front/final3` |
| CTLE peaking at 8 GHz, top code | 12.77 dB | 15.93 dB | 9.63 dB | at least 12 dB at slow | schematic, ctle deck, `build/h_front/final3` |
| CTLE peaking at 8 GHz, bottom code | 2.64 dB | 4.54 dB | 1.94 dB | at most 6 dB at fast | schematic, ctle deck, `build/h_front/final3` |
| CTLE codes rising by at least 0.05 dB in a row | 16 | 16 | 16 | at least 8 | schematic, ctle deck, `build/h_front/final3` |
| CTLE Vce, least and largest | 0.74, 1.19 V | 0.68, 1.15 V | 0.80, 1.23 V | 0.6 to 1.6 V (project) | schematic, ctle deck, `build/h_front/final3` |
| CTLE switch overdrive, least | 0.51 V | 0.44 V | 0.59 V | at least 0.3 V at slow (project) | schematic, ctle deck, `build/h_front/final3` |
| Data sampler offset, worse of the two, mean ± 3 sigma | -7.23 to 7.85 mV | | | within ± 12.5 mV at typical | schematic, offset deck, 16 mismatch samples, CI's `signoff run` |
| TSPC errors, bits | 0 in 72 | 0 in 72 | 0 in 72 | 0, at least 64 bits | schematic, tspc deck, `build/h_cmos/final` |
| TSPC capture margin | 0.401 | 0.330 | 0.435 | at least 0.3 of the bit (project) | schematic, tspc deck, `build/h_cmos/final` |
| 1 GHz edges from reset release to the 250 MHz edge | 2 | 2 | 2 | exactly 2 (project) | schematic, tspc deck, `build/h_cmos/final` |
| Divider HBT reverse Veb, largest | 0.389 V | 0.316 V | 0.444 V | at most 0.5 V (project) | schematic, clocks deck, `build/h_clocks/final2` |
| Demux tree errors, bits | 0 in 160 | 0 in 160 | 0 in 144 | 0, at least 127 bits (project) | schematic, demux deck, CI's `signoff run` |
| Rank 1, 2, 3 clock margin | | 0.49, 0.49, 0.48 | 0.43, 0.50, 0.48 | at least 0.3 at slow and fast (project) | schematic, demux deck, CI's `signoff run` |

The lane runs at each corner with the bench's codes (boost 13, 12 and 14 at typical, slow and
fast, threshold 41), which come from the ctle bench until release 0.2 trains them on the model.
So the specification's lane rows at slow and fast are met here with those codes and with the
schematic slicer bank, not yet with trained codes and an extracted slicer as the specification
puts them. No error rate is claimed from these runs: each compares 236 bits in a noiseless
transient, and ngspice's devices add no noise.

The slicer bench (`benches/slicer.sp`) is a design bench with no row, so `signoff run` does not
run it; it is run by hand with `signoff sim signoff/quillane.toml slicer`.

Every row that is not met, and every part of the specification not built yet, is listed in
`signoff/pending` with its reason. CI prints that list at the end of every run.

## Commands

```
make lane     # the lane at the typical corner, every block on transistors, with its figures
make check    # builds, runs the unit tests, runs signoff on every configuration, prints signoff/pending
```

Both install what they use: missing apt packages (ngspice, cmake, g++, python3-venv and a few
more, which needs root) and a Python virtual environment in `build/venv` with the packages of
`requirements.txt`. The lane is `signoff sim signoff/quillane.toml lane --corner typical --out
build/lane/typical`. It prints its figures and ends with an error while the model's rows are
open. `make plots` redraws the committed plots (it installs matplotlib into the virtual
environment, runs the ctle bench for the peaking plot and `make lane` for the eye if its run is
missing), and `make tables` sweeps the device tables again.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice,
CMake and a C++17 compiler. Only `SIGNOFF PASS` on the last line of `signoff run` is signed
off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`, and this tree ends there
today. The kit is IHP SG13G2 under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one file per leaf block, and the hierarchy files ctle, demux_tree, tspc_demux_1to4 and rx_analog |
| `benches/` | ngspice decks for channel, rl, ctle, offset, tspc, slicer, clocks and demux, the lane bench in `benches/lane/`, the channel trace in `benches/parts/` |
| `model/` | C++ eye measurement and stream comparison (`quillane-measure`), reused by the model later |
| `tables/` | gm/ID and fT tables swept in ngspice, with their generator |
| `tools/` | deck writers, bench checkers and plot scripts |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design documents, the review table, design notes and plots |

## References

The temperature ramp, the channel's FIR states and the cold-start case follow "High Speed
Serial Link Simulation based on Dynamic Modeling" (X. Dong, W. Jin, H. Yan, D. Mo, G. Zhang,
DesignCon 2014), used from release 0.2.
