# quillane

quillane is a 16 Gb/s NRZ receiver slice on IHP SG13G2. It takes a differential signal at two
pads and delivers 16 streams at 1 Gb/s, then 64 bits at 250 MHz through CMOS TSPC stages, on
the way to a 128-bit word at 125 MHz. The front end and every circuit above 1 GHz are npn13G2
HBT CML stages on a 2.5 V supply (vcc). The converters and TSPC stages are CMOS on 1.2 V (vdd).
It is rated from -25 to 85 °C. Its CTLE boost is meant to adapt all the time, so a link trained
cold stays open as the board warms. Release 0.1, this tree, is the receiver's data path as
first-cut transistor circuits with their benches; the training logic, the lane model and the
IBIS-AMI model come in later releases.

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

## Results

Every figure below is from the schematic (no block is drawn yet) at the corners named, from
`signoff sim signoff/quillane.toml channel rl ctle offset tspc demux --out build/lead/pre`
unless another run is named. The specification's limits are in `signoff/quillane.limits.toml`.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Channel loss at 8 GHz | 14.00 dB | 16.01 dB | 12.31 dB | 14 / 16 / 12.3 ± 0.1 dB | bench part, channel deck |
| Return loss, 10 MHz to 8 GHz | 9.18 dB | 8.62 dB | 9.63 dB | at least 8 dB | schematic, rl deck |
| CTLE peaking at 8 GHz, top code | 12.77 dB | 15.93 dB | 9.62 dB | at least 12 dB at slow | schematic, ctle deck |
| CTLE peaking at 8 GHz, bottom code | 2.65 dB | 4.57 dB | 1.93 dB | at most 6 dB at fast | schematic, ctle deck |
| CTLE codes with monotonic peaking | 16 | 16 | 16 | at least 8 | schematic, ctle deck |
| CTLE Vce, least and largest | 0.72, 1.19 V | 0.66, 1.14 V | 0.77, 1.21 V | 0.6 to 1.6 V | schematic, ctle deck |
| Data sampler offset, mean ± 3 sigma | -8.0 to 9.3 mV | | | within ± 12.5 mV | schematic, offset deck, 16 mismatch samples |
| TSPC errors, bits | 0 in 72 | 0 in 72 | 0 in 72 | 0, at least 64 bits | schematic, tspc deck |
| TSPC capture margin | 0.41 | 0.34 | 0.45 | at least 0.3 of the bit | schematic, tspc deck |
| Demux tree errors, bits | 0 in 160 | 0 in 160 | 0 in 144 | 0 | schematic, demux deck |
| Rank 1, 2, 3 clock margin | 0.46, 0.49, 0.48 | 0.49, 0.49, 0.48 | 0.43, 0.50, 0.48 | at least 0.3 at slow and fast | schematic, demux deck |
| Lane errors, whole slice on transistors | not run | not run | not run | 0 in at least 127 bits | the lane deck finds no operating point yet |
| Lane errors, analog slice on transistors | 0 in 248 | | | | schematic with CMOS stand-ins, `build/lane/fct_run3` hand run |
| Slicer-input eye, analog slice on transistors | 437 mV, 0.84 UI | | | at least 50 mV, 0.3 UI at slow | schematic with CMOS stand-ins, `fct_run3` |
| Energy per bit | about 7.4 pJ/bit | | | at most 18 pJ/bit | estimate from two partial lane runs, not the row's figure |

The lane bench with every block on transistors does not reach its DC operating point yet
(`doc/design_notes/lane-operating-point.rst`), so the lane's rows are open. Two partial lanes
put every block on transistors in one run or the other, and both carried PRBS7 through the
channel with no error (`doc/lane.rst`). The partial lane `fct_run3` took 436 CPU seconds for
350 UI. No error rate is claimed from these runs: each compares a few hundred bits in a
noiseless transient.

Every row that is not met, and every part of the specification not built yet, is listed in
`signoff/pending` with its reason. CI prints that list at the end of every run.

## Commands

```
make lane     # the lane at the typical corner, on transistors (it stops at the operating point today)
make check    # builds, runs the unit tests, runs signoff on every configuration, prints signoff/pending
```

Both install what they use (apt packages and the Python packages in `requirements.txt`). The
lane is `signoff sim signoff/quillane.toml lane --corner typical`. `make plots` redraws the
committed plots, and `make tables` sweeps the device tables again.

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
