# quillane

quillane is a 16 Gb/s NRZ receiver slice on IHP SG13G2. It takes a differential signal at two
pads and delivers 16 streams at 1 Gb/s, then 64 bits at 250 MHz through CMOS TSPC stages, on
the way to a 128-bit word at 125 MHz. The front end and every circuit above 1 GHz are npn13G2
HBT CML stages on a 2.5 V supply (vcc). The converters and TSPC stages are CMOS on 1.2 V (vdd).
It is rated from -25 to 85 °C. Its CTLE boost adapts all the time, so a link trained cold
stays open as the board warms. Release 0.2 added to the transistor lane of release 0.1 the
training logic rx_logic in SystemVerilog, the C++ lane model around the Verilated logic with
its temperature ramps, the logic's self-checking bench, and the lane at every corner with the
codes that the logic found on the model. Release 0.3 drew the slicer bank with a C++ program
on gdstk, checked it with the kit's DRC, Magic's extraction and netgen's LVS, and put its
extraction back into the lane, the model and every bench. Release 1.0 comes in three parts,
and this tree holds the first two. In the first, the model's block runs came to cost about a
quarter of what they did, because the channel
at the pads is now an AC sweep with an inverse FFT and the front end's operating points start
from one solution per temperature. That start converges only since the slicer bank neutralizes
its latches with cap_cmim instead of npn13G2 with base tied to emitter, which Newton's method
could not settle. The slicer bank was drawn again with those capacitors and with hv switches in
its threshold DAC, so no lv device sees more than 1.32 V in either supply order. In the
second, LOCKED fails when 32 of any 64 words are errored, a status flag tells the host that
boost keeps pushing against an end code, the logic bench gained quiet cases over the sampler's
offset, a case beyond the CTLE's reach and parameter sets with the first ctle stage's
compression, and rx_logic goes through the kit's stock OpenROAD flow to a routed block. The
IBIS-AMI model, the pad's IBIS file and the datasheet come in the third part.

## Block diagram

```
pad_p/n ─ input_termination ─ ctle (2 × ctle_stage) ─ slicer_bank ─┬ even, odd 8 Gb/s ─ demux_rank1 ─ demux_rank2 ─ demux_rank3 ─ 16 × cml_to_cmos ─ TSPC 1:4 ─┐
                                                                   └ error 8 Gb/s ─ error_decimator 1 Gb/s ─ cml_to_cmos ─ TSPC 1:4 ──────────────────────┤
clk8_p/n ─ clock_buffer ─┬ slicer_bank                                                           64 data + 4 error bits at 250 MHz ─ rx_logic ─ word at 125 MHz
                         └ divider_rank1 4 GHz ─ divider_rank2 2 GHz ─ divider_rank3 1 GHz ─ cml_to_cmos ─ clock_driver ─ tspc_divider ─ clock_driver 250 MHz
iref ─ bias_generator ─ bias_tail to every CML block, bias_cmos to the converters
```

Each leaf block is one hand-written subcircuit in `spice/`, sized from the device tables in
`tables/`. rx_logic is SystemVerilog in `rtl/` (`doc/logic.rst`), and the lane model is C++
in `model/` (`doc/model.rst`), fed by block runs of the corner (`doc/model_parameters.rst`). The levels, bias units and bit order between blocks are in `doc/levels.rst`, the
stream table in `doc/stream_map.rst`, and each block's design in `doc/`.

The whole lane has no DC operating point in ngspice, so the lane deck starts from a power-up,
as the silicon does: every supply ramps from 0 V with reset held and the clock still, the
board coupling carries its settled charge from the start, and the clock starts 20 ns later,
once both bias lines have settled (`doc/lane.rst`).

## Results

Every figure below comes from CI's `signoff run` on a clean clone of commit 8dd336d (`make check`,
run folders `build/signoff/quillane` and `build/signoff/slicer_bank`, their `spec/table.md` and
`spec/values.csv`), unless another run is named. The clean-clone CI run of fd197ca, which added
the logic repairs and the flow, printed the same figure for every row that the run of 8dd336d
had (its `spec/table.md`), and the figures that it added name it. The slicer bank is the one block drawn, and
every bench that holds it simulates its extraction. Every other block is the schematic, and
every leaf block is on transistors in the lane. Model figures come from the C++ lane model with
its parameters from block runs at the same corner, on the same netlists. The
specification's limits are in `signoff/quillane.limits.toml`, and the project's own rows in
`signoff/quillane.toml`.

### Lane, transistors with trained codes, extracted slicer

The lane bench trains rx_logic on the model at the corner's temperature, runs the whole
transistor deck with the codes that the logic held in LOCKED (the one with the smallest model
eye), and compares the bits at the sixteen 1 Gb/s streams and at stream 0's TSPC outputs. The
clock phase is 10.0 ps at every corner (`benches/clock_phase.txt`, from `make phase` on the
drawn slicer bank).

| Figure (transistors, extracted slicer, CI run of 8dd336d) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Codes trained on the model, boost and threshold | 10, 42 | 10, 35 | 13, 45 | |
| Errors, bits compared | 0 in 236 | 0 in 236 | 0 in 236 | 0 in at least 127 |
| Slicer-input eye height | 426.1 mV | 370.8 mV | 494.3 mV | at least 50 mV at slow |
| Slicer-input eye width | 0.738 UI | 0.802 UI | 0.796 UI | at least 0.3 UI at slow |
| Model eye height against transistors | 6.9% | 7.9% | 0.3% | at most 20% |
| Model eye width against transistors | 1.9% | 0.9% | 1.1% | at most 20% |
| Mean +1 level, transistors and model | 259.9, 257.7 mV | 226.1, 237.4 mV | 262.9, 254.4 mV | |
| Sampling instant less eye centre, transistors and model | -1.34, -1.05 ps | 0.06, -0.13 ps | 2.02, 2.99 ps | within 2 ps of each other (project) |
| Energy per bit | 7.83 pJ/bit | 7.13 pJ/bit | 8.51 pJ/bit | at most 18 pJ/bit at typical (stretch 10) |
| Pad mean differential voltage | 1.84 mV | 1.91 mV | 1.76 mV | within ± 5 mV (project) |
| Bias lines within 1%, from power-up | 12.4 ns | 14.9 ns | 11.6 ns | at most 20 ns (project) |
| CPU time of the lane bench | 1858 s | 1874 s | 2730 s | block runs, training, 20 ns of power-up and 350 UI |
| of which the block runs | 479 s | 523 s | 972 s | |

No error rate is claimed from the transistor runs: each compares 236 bits in a noiseless
transient, and ngspice's devices add no noise. The model takes the channel at the pads with
the receiver in place and applies the first ctle stage's compression ahead of the front end's
response, which brought its eye width within 2% of the transistors'
(`doc/design_notes/lane-sampling-instant.rst`). Training on the model holds boost 10, 10 and 13
at typical, slow and fast, below the widest model eye (see the model's table). No bench checks
the held code against the transistor waveform (see the ramps below for fast silicon when cold).
The drawn slicer bank's wiring
made its samplers slower, and its masters and data preamplifier now draw more current to keep
the 0.3 UI eye of the slicer_prbs row, which moved the chosen clock phase from 12.5 ps to
10.0 ps and added about 0.27 pJ/bit against the schematic's lane. `make phase` on the block
drawn again with cap_cmim neutralizers kept the phase at 10.0 ps, with a least model margin of
0.282 UI over the three corners (`benches/clock_phase.txt`).

### Drawn slicer bank

`signoff run signoff/slicer_bank.toml` checks the slicer bank alone on its layout
(`layout/slicer_bank.cpp`, 188.7 by 351.8 um, 66,191 um², `doc/slicer.rst`). Its latches are
neutralized by cap_cmim of 1.14 by 1.145 um and its threshold DAC switches are sg13_hv_nmos. The kit's KLayout
DRC is clean, netgen's LVS matches the schematic, and the planted missing via
(`tests/faults/missing_via.patch`) fails LVS. The bench drives the extracted block with PRBS7
at 16 Gb/s through 50 ohm with 15 ps edges, trimmed so that the input pins see the lane's least
eye, and loads it with demux_rank1 and the error decimator.

| Figure (extracted, CI run of 8dd336d) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Eye at the input pins | 50.0 mV by 0.300 UI | 49.7 mV by 0.300 UI | 50.2 mV by 0.300 UI | 50 mV by 0.3 UI |
| Errors, even and odd, bits compared | 0 in 132 | 0 in 132 | 0 in 132 | 0 in at least 127 |
| Error sampler decisions against the even bit | 0 in 66 | 0 in 66 | 0 in 66 | 0 |
| Errors with a lone 0.3 UI bit of each sign | 2 in 132 | 2 in 132 | 2 in 132 | 0 (stretch, missed) |
| Clock at the latches, differential peak to peak | 335 mV | 311 mV | 363 mV | |
| Clock slope at the latches, falling and rising | 7.31, 7.30 mV/ps | 6.85, 7.15 mV/ps | 7.52, 7.48 mV/ps | |
| Least latch tail Vds | 0.445 V | 0.367 V | 0.534 V | |

The drawn wiring is several times the schematic's old estimates, so the two data masters now
run 1.1 mA and the data preamplifier 2 mA. The block draws 22.66 mW at typical in the slicer
bench (`signoff sim signoff/quillane.toml slicer --corner typical --out build/runs/slicer_typical`,
extracted), over its 20 mW budget. Its clock followers cut off on each falling half-period, so
ck_p alone falls at about 2 mV/ps, and at slow every latch tail sits below the bias unit's
0.4 V compliance. Both are on `signoff/pending` (`doc/design_notes/layout-slicer-wiring.rst`,
`doc/design_notes/slicer-clock-follower-slew.rst` and `doc/design_notes/slicer-tail-headroom.rst`).
The hand offset run on the new block (`signoff sim signoff/quillane.toml offset --corner typical
--out build/runs/offset_typical_cmim`) kept the hysteresis at 2.5 and 2.9 mV on average for the
even and odd samplers, against 2.8 and 3.0 mV with the npn13G2 neutralizers
(`doc/design_notes/slicer-neutralization-convergence.rst`).

### Model, temperature ramps

Each corner's model bench runs the block runs, then four ramps from -25 to 85 °C and back at
100,000 bits per °C (22 million bits each), cold start and hot start, boost adapting and
frozen. The rows judge the cold start with boost adapting. The error rate is an estimate from
the model, at the noise, jitter and offset that it prints, and the margin is the least distance
from the sampling phase to where the estimate crosses 1e-12.

| Figure (model, CI run of 8dd336d) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Worst estimated error rate, cold start, adapting | below 1e-300 | below 1e-300 | below 1e-300 | 1e-12 or better |
| Least margin, cold start, adapting | 0.282 UI | 0.284 UI | 0.285 UI | at least 0.15 UI |
| Least margin, cold start, boost frozen | 0.245 UI | 0.312 UI | 0.289 UI | |
| Least margin, hot start, adapting and frozen | 0.282, 0.310 UI | 0.280, 0.312 UI | 0.286, 0.289 UI | |
| Offset applied with both signs (abs(mean) + 3 sigma, 16 samples) | 14.11 mV | 19.08 mV | 9.76 mV | |
| Noise at the slicer input, rms | 1.28 mV | 1.20 mV | 1.36 mV | |
| Jitter, rms (transmitter 0.3 ps, clock 0.3 ps, clock buffer) | 0.428 ps | 0.428 ps | 0.428 ps | |
| Boost held in LOCKED from the widest model eye, -25, 25, 85 °C | 4 codes | 2 codes | 3 codes | at most 1 (project, missed) |
| Margin shortfall of a visited boost code from the best, -25, 25, 85 °C (CI run of fd197ca) | 0.028, 0.036, 0.024 UI | 0.011, 0.022, 0.000 UI | 0.015, 0.009, 0.003 UI | at most 0.02 UI (project, missed) |
| Decision errors over the cold-start ramp | 0 in 2.2e7 | 0 in 2.2e7 | 0 in 2.2e7 | |
| Block runs, ngspice CPU | 500 s | 510 s | 922 s | about 500 s (aim) |
| of which channel at the pads, front end | 52, 133 s | 47, 129 s | 95, 363 s | |
| of which offsets, clock delay and aperture, the rest | 171, 109, 35 s | 180, 107, 46 s | 304, 94, 65 s | |

The estimate sits below the printed floor of 1e-300 because the eye is wide against the stated
noise and jitter. On the model the boost loop settles at the tallest eye, two to four codes below
the widest, and three recorded attempts at moving it did not meet the project's row
(`doc/design_notes/logic-boost-settle-point.rst`). It stays on the pending list. On fast silicon
at -25 °C, where the first ctle stage compresses most, the loop can instead run boost to code 0
and set boost_at_end, as on the logic bench's compressed sets, so the ramp margins above, taken
at the model's codes, overstate the margin there. Judged by
margin instead, the code held longest in LOCKED is the one with the best margin at the fixed
instant, but the one-code dither also visits the code below it, which gives up to 0.036 UI
less. That misses the project's settled_margin row at typical and slow, and three recorded
attempts did not meet it without costing tracking (`doc/design_notes/logic-boost-dither-margin.rst`). The model ran
at 1.58e7, 1.57e7 and 1.73e7 bits per second with the logic in the loop (`quillane-model ramps`
on CI's parameter folders, one thread of an idle 2.0 GHz Xeon, including training). That is a
benchmark, not a test, and under CI's load it ran at 5.2e6 to 1.4e7. `doc/plots/training_slow.png` and `doc/plots/margin_slow.png` show the cold start's codes
and the margins along all four ramps at slow (`make plots`).

The block runs took 2,018 to 2,200 CPU s a corner before, nearly all in twelve channel
transients and in front-end operating points that each fell back to gmin stepping. The channel
at the pads is now one AC sweep per temperature and an inverse FFT, which `make channel-check`
compares with the transient (within 3.4e-5 per volt of EMF at -25, 25 and 85 °C,
`doc/design_notes/model-channel-ac.rst`). The front end starts every code from one solution per
temperature (`doc/design_notes/slicer-neutralization-convergence.rst`). At fast the 85 °C front
end still falls back to gmin stepping, and five offset samples run again with a finer step, so
that corner stays near 900 s and on `signoff/pending` as `block_runs_cpu`.

### Logic

| Figure (model, CI run of fd197ca) | Result | Limit |
|---|---|---|
| Cases of the self-checking bench around the model | 12 | at least 6 |
| Failed checks | 0 | 0 |
| Outputs unknown after reset, Icarus | 0 | 0 |
| Cases on the compressed sets, failed checks (listed misses) | 6, 10 | |
| Largest margin shortfall of a visited code, compressed sets | 0.0745 UI | 0.02 UI (listed miss, `signoff/pending`) |

The cases and their checks are in `doc/logic_bench.rst`, and the registers, the lock-loss
rule (cause 7) and the boost-at-end flag (STATUS bit 8) in `doc/logic.rst`. A line that goes
quiet in LOCKED fails with cause 7 about 36 words later at every sampler offset from 0 to 5
noise sigma of each sign. The compressed sets carry the first ctle stage's compression, and on
them the boost loop settles below the codes with the best margin at the fixed instant, so
those cases stay in as listed misses. The planted inverted boost update
(`tests/faults/boost_sign.patch`) fails the bench.

### rx_logic, routed

`make flow` takes rx_logic through ORFS's stock flow on ihp-sg13g2 with both stdcell corners
and a 5% derate, after the tspc bench at slow and fast has given the TSPC output delays that
constrain its 68 inputs. The flow bench runs it on 2 threads and times the routed block with
one Liberty loaded at a time (`doc/flow.rst`).

| Figure (flow bench, CI run of fd197ca) | Result | Limit |
|---|---|---|
| Setup slack, slow and fast stdcell corners | 1.056, 1.470 ns | at least 0 |
| Hold slack, slow and fast stdcell corners | 0.183, 0.044 ns | at least 0 |
| Violations after detailed routing | 0 | 0 |
| Cells, routed, fillers aside | 4,799 | |
| Cell area, die, utilisation | 88,338 µm², 467.35 µm square, 47.5% | |
| Wall time on 2 threads, tspc runs included | 1,311 s | |

![rx_logic routed](doc/plots/rx_logic_layout.png)

The layout is from `make plot-flow` on the GDS of `make flow` (build/flow) on the same RTL.
The flow's LVS target fails as installed, so the routed block has been through the router's
checks and the flow's antenna check only.

### Blocks

| Figure (schematic blocks, extracted slicer, CI run of 8dd336d) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Channel loss at 8 GHz | 14.00 dB | 16.01 dB | 12.31 dB | 14 / 16 / 12.3 ± 0.1 dB |
| Return loss, 10 MHz to 8 GHz | 8.87 dB | 8.33 dB | 9.32 dB | at least 8 dB |
| CTLE peaking at 8 GHz, top code | 12.49 dB | 15.88 dB | 9.26 dB | at least 12 dB at slow |
| CTLE peaking at 8 GHz, bottom code | 2.37 dB | 4.51 dB | 1.58 dB | at most 6 dB at fast |
| CTLE codes rising by at least 0.05 dB in a row | 16 | 16 | 16 | at least 8 |
| CTLE Vce, least and largest | 0.74, 1.19 V | 0.68, 1.15 V | 0.80, 1.23 V | 0.6 to 1.6 V (project) |
| CTLE switch overdrive, least | 0.51 V | 0.44 V | 0.59 V | at least 0.3 V at slow (project) |
| Data sampler offset, worse of the two, mean ± 3 sigma | -9.08 to 11.05 mV | | | within ± 12.5 mV at typical |
| TSPC errors, bits | 0 in 72 | 0 in 72 | 0 in 72 | 0, at least 64 bits |
| TSPC capture margin | 0.401 | 0.330 | 0.435 | at least 0.3 of the bit (project) |
| Divider HBT reverse Veb, largest | 0.367 V | 0.263 V | 0.433 V | at most 0.5 V (project) |
| Demux tree errors, bits | 0 in 160 | 0 in 160 | 0 in 160 | 0, at least 127 bits (project) |
| Rank 1, 2, 3 clock margin | 0.35, 0.50, 0.48 | 0.34, 0.49, 0.48 | 0.37, 0.50, 0.48 | at least 0.3 at slow and fast (project) |
| Capture margin at the converters' outputs | 0.42 | 0.38 | 0.39 | at least 0.3 (project) |
| Forward Vbc of a conducting HBT, demux bench | 0.353 V | 0.367 V | 0.350 V | 0.3 V (design floor, on `signoff/pending`) |
| Forward Vbc of a conducting HBT, clocks bench | 0.510 V | 0.408 V | 0.506 V | 0.3 V (design floor, on `signoff/pending`) |

The crossed corners (slow at -25 °C, fast at 85 °C with low supplies, and passives against
transistors) are run outside CI by `make crossed`, and `doc/crossed_corners.rst` records what
held and what failed. The slicer bench (`benches/slicer.sp`) is a design bench with no row, run
by hand with `signoff sim signoff/quillane.toml slicer`. The clocks bench's forward Vbc comes
from the dividers' steering npn13G2V under reset, and the demux bench's from latch pairs of
every rank, the dividers and the error decimator (`doc/design_notes/demux-forward-vbc.rst`).

Every row that is not met, and every part of the specification not built yet, is listed in
`signoff/pending` with its reason. CI prints that list at the end of every run.

## Commands

```
make lane     # the lane at the typical corner: block runs, training on the model, the transistor deck, its figures
make check    # builds, runs the unit tests, runs signoff on every configuration, prints signoff/pending
```

Both install what they use: missing apt packages (ngspice, cmake, g++, python3-venv, Verilator,
Icarus Verilog, the zlib and Qhull headers and a few more, which needs root) and a
Python virtual environment in `build/venv` with the packages of `requirements.txt`. Both also
run `make layout`, which builds gdstk 1.0.2's C++ library from its source package (fetched
by pip with the build backend of `requirements-layout.txt`), draws
`build/layout/slicer_bank.gds`, and writes the netlist that the benches simulate, Magic's
extraction with each device's parallel fingers merged (`build/layout/slicer_bank.spice`). The lane is
`signoff sim signoff/quillane.toml lane --corner typical --out build/lane/typical`, and it
ends with an error while a row that it prints is on the pending list. Longer runs are make
targets whose results are recorded in `doc/`: `make phase` chooses the fixed clock phase from
the model's ramps at the three corners (`benches/clock_phase.txt`), `make crossed` runs the
short benches at the crossed corners (`doc/crossed_corners.rst`), `make plots` redraws the
committed plots (it installs matplotlib into the virtual environment and runs what it draws
from if its run is missing), `make tables` sweeps the device tables again, and
`make channel-check` compares the channel's pulse at the pads from the AC sweep with a
transient at typical. `make flow` takes rx_logic through ORFS into `build/flow`, and
`make plot-flow` draws the routed block.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice,
CMake, a C++17 compiler, Verilator and Icarus Verilog, and the machine's OpenROAD flow scripts
(`$FLOW_HOME`) with OpenROAD, Yosys with its slang front end, and KLayout, which no apt package
provides. signoff runs the kit's KLayout DRC, Magic and netgen on the drawn slicer bank. Only
`SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on
`signoff/pending`. The kit is IHP SG13G2 under `$PDK_ROOT`.

The last run of `.ci/run` was on a clean clone of commit ae82ed6 (CI=true, an empty HOME and
../shared beside it, 8 cores). It took 31 minutes (1,866 s) and exited 0.
`signoff run signoff/quillane.toml` ended `SIGNOFF OPEN`: the lock passed, 48 of 51 spec items
passed in 1,396 s, and the three that failed are on `signoff/pending` (settled_boost,
settled_margin, and ami_height, whose bench is not built yet). The faults check passed in 236 s:
the planted faults `half_width_termination`, `dac_reference` with the layout rebuilt, and
`boost_sign` were all caught. `signoff run signoff/slicer_bank.toml` ended `SIGNOFF PASS`, with
`missing_via` caught by LVS. CI on 3e5e665 before it exited 2 after 2,117 s on one unit test
that lost its figure to ngspice's buffered stdout
(`doc/design_notes/test-ctle-shared-stdout.rst`); ae82ed6 mends that test. The run of 3b447ed
took 38 minutes (2,263 s) with the same 48 of 51 spec items passed, the one on fd197ca 64
minutes, and the one on 8dd336d 58 minutes with 43 of 50 passed, the flow rows among the
failures while the flow was not built.

CI's time is set by the lane benches. The three lanes run side by side, each on one core, and
the fast one took 2,730 CPU s (45 minutes), of which its block runs took 972 s and the
transient itself, 20 ns of power-up and 350 UI, about 1,700 s. The lane transient alone is
about 1,350 to 1,750 CPU s a corner, so the specification's aim of 30 minutes is not reached
while one lane bench runs on one core: it needs a cheaper lane transient (a shorter power-up
once the bias lines settle in a few nanoseconds, and a looser time step where the waveform
allows). The release 0.3 tree took about 104 minutes in the same way. In the run of fd197ca the
lanes took 2,012, 1,987 and 2,724 CPU s at typical, slow and fast and the model benches 561,
582 and 1,055 CPU s, and the flow bench took 1,311 s of wall time on 2 threads beside them, two
tspc runs included. The run of ae82ed6, on the same netlists, took 1,044, 1,053 and 1,448 CPU s
in the lanes, 262, 284 and 534 CPU s in the model benches (of which the block runs 251, 269 and
522 s) and 705 s of wall time in the flow bench: the shorter time comes from the machine, not
from a change in the lane. The commits after ae82ed6 change only documents.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one file per leaf block, and the hierarchy files ctle, demux_tree, tspc_demux_1to4 and rx_analog |
| `layout/` | the slicer bank's layout program and its device cells (`make layout`) |
| `rtl/` | rx_logic in SystemVerilog |
| `flow/` | rx_logic through ORFS: the script, config.mk, the SDC and the flow's hook scripts (`make flow`) |
| `benches/` | ngspice decks for channel, rl, ctle, offset, tspc, slicer, clocks and demux, the lane bench in `benches/lane/`, the model bench and block runs in `benches/model/`, the logic bench and reset test in `benches/logic/`, the flow bench in `benches/flow/`, the channel trace in `benches/parts/` |
| `model/` | the C++ lane model (`quillane-model`), the logic's self-checking bench (`quillane-logic-bench`), and the eye measurement and stream comparison (`quillane-measure`) |
| `tables/` | gm/ID and fT tables swept in ngspice, with their generator |
| `tools/` | deck writers, bench checkers, the crossed-corner sweep and plot scripts |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations of the slice and of the drawn slicer bank, the locked limits and the pending list |
| `doc/` | design documents, the review table, design notes and plots |

## References

The temperature ramp, the channel's FIR states and the cold-start case follow "High Speed
Serial Link Simulation based on Dynamic Modeling" (X. Dong, W. Jin, H. Yan, D. Mo, G. Zhang,
DesignCon 2014), sections "Static Simulation Background" (Case 1, the cold start) and "Dynamic Simulation Concept" (the bank of FIR states).
