# Kokiva

Kokiva is an 8-bit current-input converter IP on SKY130 for the telemetry path of a power-management
chip. It takes a differential sense current of +/-16 uA straight from a load-current mirror and returns
an offset-binary code at 500 kS/s, from 1.62 to 1.98 V and -40 to 125 C. It is a switched-current cyclic
converter: one 1.5-bit stage with two ping-pong differential memory cells runs ten cycles of a 5 MHz
clock per conversion. The memory cell is the regulated class-A differential cell of the 0.5 um
switched-current pipeline (Current mode ADC design in a 0.5-um CMOS process, section 3.1), whose
output is twice its differential input with J and the common part of the switch charge cancelled.
The Kokiva datasheet (in `doc/`) describes its operation, transfer, timing and ports.

## Block diagram

```
            iref                                  clk   rst_n
             |                                     |      |
        +----v-----+   8 uA lines          +-------v------v--------+
        | kok_bias |---------------------->| kok_clkgen  (hd cells)|<--- requests, pd ---+
        +----------+   to every block      +--+------+------+------+  pd, pdb to every  |
                                              |      |      |         analog leaf      |
                                              |s,sb  |drv   |clr,strobe,load,toa,tob |
 iinp ---+                                    v      v      v                        |
 iinn ---+--> kok_mdac input steering --> +---------+  2x  +---------+           +---------+
              (cycle 0 into A, else dump) |kok_mem A|----->|kok_mem B|  sleep -->|kokiva_  |
                                          |         |<-----|         |interval ->|seq (RTL)|
              kok_mdac: -d FS into the    +----+----+  2x  +----+----+ ref_en <--|d_cosim  |
              sampling cell, own digit         | copy x         | copy x         +----+----+
              latch, dump                      v                v                     |
                      ^                   +-----------------------------+   qhi,qlo   |
                      +---- dhi, dlo -----| kok_cmp: legs, preamps,     |------------>+--> code7..0
                                          | StrongARM, SR, cell select  |                   valid
                                          +-----------------------------+
```

## Results

Every figure below comes from one `make test` on a clean clone (`.ci/run` with an empty HOME, revision
7eed176, 129 minutes of wall time) unless its line names another run. That run ended in SIGNOFF PASS
for kok_mem and SIGNOFF OPEN for kokiva, with every failure on the pending list. For its first 40
minutes it shared the machine with a second clean-clone run, which was then stopped, so its times are
long. Later commits change only the documents and a comment in `signoff/kokiva.toml`. kok_mem is simulated from its drawn layout, extracted
by Magic (C only) with its fingers merged (`make pex`), in every testbench; kok_cmp, kok_mdac, kok_bias
and kok_clkgen are simulated from their schematics with estimated wire loads. The previous column
gives the clean-clone run of 6a84d2e (tt / ss / ff), before the holding cell's outputs moved to the
MDAC window and the CMFB was made faster, with startup at chgtol 1e-16 from its reruns. Rows that are
not met stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Before (6a84d2e) | Status |
|---|---|---|---|---|---|---|
| codes_typical (16 DC inputs) | at most 2 LSB | 1 LSB |  |  | 1 LSB | met |
| codes (16 DC inputs) | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB / 1 LSB / 1 LSB | met |
| held_output (extracted, both cells) | at most 60 nA | 18.7 nA | 34.1 nA | 35.7 nA | 24.4 nA / 32.3 nA / 10.5 nA (cell A only) | met |
| threshold_high, mean +/- 3 sigma | 2.5 to 5.5 uA | 3.06..4.80 | 2.90..5.06 | 2.91..4.33 | bounds 2.84..5.23 over the corners | met |
| threshold_low, mean +/- 3 sigma | -5.5 to -2.5 uA | -4.82..-3.35 | -5.06..-3.33 | -4.34..-3.12 | bounds -5.32..-3.00 over the corners | met |
| top_shift at -40 C / 125 C | at most 125 nA | 34.3 / 37.4 nA | 26.9 / 32.9 nA | 34.0 / 36.5 nA | 30.2, 36.4 / 52.2, 47.1 / 32.7, 29.3 nA | met |
| power (1.8 V, 27 C) | at most 2.5 mW | 1.436 mW |  |  | 1.436 mW | met |
| cmfb_phase_margin | at least 45 deg | 65.6 | 69.5 | 63.7 | 60.9 / 65.1 / 58.6 | met |
| regulation_phase_margin | at least 45 deg | 48.2 | 51.7 | 47.9 | 49.2 / 52.2 / 47.9 | met |
| startup (10 us ramp, judged on branch currents) | at most 5 us | 0.6 us | 0.8 us | 0.6 us | 0.8 us / 0.8 us / 0.8 us | met |
| dnl (model) | at most 0.75 LSB | 0.03 | 0.03 | 0.06 | 0.03 / 0.03 / 0.03 | met |
| missing_codes (model) | none | 0 | 0 | 0 | 0 / 0 / 0 | met |
| sndr (model, noise estimated from .noise) | at least 44 dB | 47.3 dB | 47.8 dB | 47.4 dB | 47.4 dB / 47.8 dB / 47.5 dB | met |
| model_agreement (conv) | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB / 1 LSB / 1 LSB | met |
| sndr_stretch, inl_stretch (model) | 47 dB, 0.5 LSB | 47.3 dB, 0.06 | 47.8 dB, 0.08 | 47.4 dB, 0.14 | 47.4 dB, 0.08 / 47.8 dB, 0.12 / 47.5 dB, 0.03 | met (stretch) |
| logic_bench, logic_reset (Icarus) | no failure, no unknown output | 0, 0 |  |  | 0, 0 | met |
| setup_slack, hold_slack (routed, ss and ff Liberty, 5 % derate) | at least 0 ns | 35.3 ns, 0.12 ns |  |  | 35.3 ns, 0.12 ns | met |
| route_violations | none | 0 |  |  | 0 | met |

The project's own rows, also judged by `signoff run`:

| Row | Limit | tt | ss | ff | Before (6a84d2e) | Status |
|---|---|---|---|---|---|---|
| held_output_crossings (extracted, both cells, 1.62 and 1.98 V at -40 and 125 C) | at most 60 nA | 18.8 .. 35.6 nA | 23.7 .. 40.5 nA | 12.7 .. 44.8 nA | new row | met |
| startup_converts | at most 2 LSB | 0 | 0 | 0 | 0 / 0 / 0 | met |
| aperture_code_error (tone on transistors) | at most 2 LSB | 1 | 1 | 1 | 1 / 1 / 1 | met |
| mem_offset, mean +/- 3 sigma | -1.0 to 1.0 uA | -0.83..1.22 uA | -1.01..1.49 uA | -0.67..0.98 uA | bounds -1.21..1.33 over the corners | missed at tt and ss |
| mem_gain_match, mean +/- 3 sigma | -0.6 to 0.6 % | -1.03..1.02 % | -1.22..1.15 % | -0.84..0.93 % | bounds -1.06..0.83 over the corners | missed |
| mdac_full_scale | -0.6 to 0.6 % | -0.05 % | -0.05 % | -0.07 % | -0.05 % / -0.05 % / -0.07 % | met |
| bias_line_resistance (1.62 V) | at least 80 MOhm | 314 MOhm | 239 MOhm | 388 MOhm | 314 MOhm / 239 MOhm / 388 MOhm | met |
| over_range | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB / 1 LSB / 2 LSB | met |
| dnl_3sigma (model, both cells at 3 sigma, thresholds 1.5 uA off) | at most 0.75 LSB | 1.10 | 1.00 | 0.87 | 0.94 / 1.00 / 0.84 | missed |
| missing_codes_3sigma (model) | none | 0 | 2 | 0 | 0 / 1 / 0 | missed at ss |
| dnl_mc_worst (model, 100 converters) | at most 0.75 LSB | 0.50 | 0.63 | 0.57 | 0.50 / 0.63 / 0.35 | met |
| dnl_mc_3sigma (model, 100 converters) | at most 0.75 LSB | 0.51 | 0.63 | 0.43 | 0.43 / 0.58 / 0.36 | met |
| mc_missing_codes (model, 100 converters) | none | 0 | 0 | 0 | 0 / 0 / 0 | met |
| sleep_current (analog part and clock generator, clock running, kit cells without their own wiring capacitance; transient after a conversion; ss printed) | at most 1 uA | 0.126 uA | 0.100 uA | | 0.126 uA / 93 nA (wake testbench's reading) | met |
| sleep_current_hot (1.98 V, 125 C) | at most 10 uA | | | 4.03 uA | 4.03 uA | met |
| wake_time (every bias branch within 1 %) | at most 5 us | 1.7 us | 1.7 us | 1.3 us | 1.9 us / 1.7 us / 1.3 us | met |
| wake_code (first code after a wake, held and stepped input) | at most 2 LSB | 0 LSB | 1 LSB | 0 LSB | 0 / 1 / 0 LSB | met |
| timed_power (analog part and clock generator, interval 19) | at most 20 uW | 9.1 uW | | | 9.1 uW | met |
| sequencer_sleep_power (flow, gate-level timed-mode activity) | at most 5 uW | 3.65 uW | | | 3.65 uW | met |
| netlist_logic (routed netlist in the logic testbenches) | none | 0 | | | 0 | met |

The model's mismatch rows draw their cells and comparator thresholds from the model bench's own 40
fixed-seed operating-point samples at the corner (cell gain sigma 0.33, 0.38 and 0.27 %, offset sigma
0.35, 0.42 and 0.28 uA at tt, ss and ff in this run). The comparator samples cover the static path
(legs and preamps), not the StrongARM latch's own offset. The redrawn cell's extracted devices are
numbered anew, so every mismatch sample draws other values than before (design notes, Late residue
step and the CMFB).

`signoff run signoff/kok_mem.toml` judges the drawn cell alone: zero DRC errors in KLayout and Magic,
an LVS match (112 devices, 15 ports), 13.1 pF of wiring, held_output on the extracted cell, and the
planted layout fault caught by LVS. It ended in SIGNOFF PASS in the same run. The layout script prints
and checks the first and second moments of each matched array. The planted faults of kokiva.toml
are caught (the cross-mirror slip by dnl, the memory-area slip by dnl_mc_3sigma, the MDAC
compensation slip by regulation_phase_margin, the logic slip by logic_bench, the reference pin's
missing power-down pull by sleep_current), except the memory cell's compensation slip, which stays a
listed miss.

The sixteen conv inputs sit at code centres from 8 to 248 and read 9, 25, 41, 56, 72 ... 200, 215,
231, 247 at tt, so the converter's gain error is about -0.8 %, most of it the bench reference's
20 MOhm. The model at the same inputs, with the full scale that the mdac deck measures on the same
reference, agrees within 1 LSB at every corner. The model's figures use a noise of one sample
estimated from `.noise` (28 to 33 nA rms at the three corners, over the architecture's
25 nA and listed), not a transient noise simulation.

The power goal is the transistor power at tt plus the routed sequencer's power from the flow:
1.436 mW plus 0.038 mW (the flow's report at the larger of its two corners, with OpenSTA's default
activity at 5 MHz, in the same run), 1.474 mW against the 2.5 mW limit. The sequencer grew with the
timer and its clock gates, from 0.023 mW.

`make crossings` (revision 9e4f5c4, kok_mem extracted) ran mem, cmp, mdac and the clock generator's
edge-order deck at six crossings of the ranges (`doc/crossings.rst`), and every run passed. That
revision still had the bias sources at l = 8, which the start-up bench then ruled out. On the final
cell, mem now runs in CI at the twelve crossings of 1.62 and 1.98 V with -40 and 125 C at tt, ss and
ff (own row held_output_crossings). Both cells are measured there, B holding A's twice-residue with
the MDAC stand-in 60 ns after the swap, later than the converter's MDAC window at every corner. One run
of each at revision 46cee7a read at most 44.8 nA on the extracted cell (ff, 1.62 V, 125 C) and 39.7 nA
on the schematic (ss, 1.98 V, 125 C), which leaves 25 % of the limit for extraction. `make
held-converter` reads every hold of both cells at their pins in the whole converter: at most 14.3 nA
at ff and 21.4 nA at ss, 1.62 V, 125 C (revision 46cee7a, one run each, datasheet, Memory cell
layout).

The memory cell was re-biased for matching after a split of its variance by device
(`tools/varsplit.py`, design notes "Where the gain and offset spread comes from" and "Re-bias for
matching"). The cross mirror's drain amplifiers, which set the mains' Vsd, took 75 % of the gain
variance at ff, 125 C and now have 16 times the area. The PMOS mains moved from l = 2 to l = 3. The
NMOS memory devices stay at 80/2, because longer devices missed settling, and they now carry 75 to
80 % of what is left. `make yield`
(revision b32b728, `doc/yield.rst`) puts the DNL yield of 1,000 model converters at 100 % at tt,
99.8 % at ss and 100 % at ff, against the plan's 99.9 %. That revision had the bias sources at l = 8,
which were taken back later, and `make yield` was not rerun on the final cell.

In timed mode (sleep = 1) the converter sleeps between single conversions and its own timer wakes it
every (interval + 1) x 256 clock cycles for a wake wait of 5 us and one frame (datasheet, Timed mode).
The wake testbench starts asleep at full supply, wakes once on leaving timed mode and once on the timer,
and reads every bias branch, the cascode gates, both first codes, the sleep current and the charge of a
wake (5.05 nC at tt). At interval = 19 (a code every 1.024 ms) the analog part and clock generator
draw 9.1 uW and the routed sequencer 3.76 uW (its flow run on a gate-level timed-mode
activity, the larger of the slow and fast Liberty corners), 12.8 uW in all against the 20 uW
budget; asleep the sequencer draws 3.65 uW. The cascode gates overshoot the supply by up to
0.4 V early in a wake, which is listed in the pending list.

The aperture bench converts sixteen samples of a 15.5 uA tone on transistors and finds the
effective sampling instant 11.4 ns (tt), 18.4 ns (ss) and 12.0 ns (ff) before cell A's switch edge.
The model bench measures the same delay in its own held-output deck and samples its input there.
The review cases and the test or run that covers each are in the Design review document in `doc/`.

## Running it

The converter's main job, one conversion run at typical (sixteen inputs across full scale and their
codes on transistors, printed as `code_fNN` against `ideal_fNN`, with the model's `model_fNN` at the
same inputs):

    make convert

The project's tests (the Python and RTL tests, then `signoff run` whole on every configuration in
`signoff/`):

    make test

Other targets, outside CI: `make crossings` runs each block's shortest testbench at the crossings of
the process, supply, temperature and passive ranges (writes `doc/crossings.rst`), `make plots` runs
the model, mem and cmp testbenches and draws the datasheet's curves, `make yield` runs 1,000 model
converters a corner from the model bench's own mismatch samples (writes `doc/yield.rst`), `make
timed-plots` runs the wake testbench at tt and the flow and draws the datasheet's wake diagram and
timed-mode power curve, `make held-converter` reads the memory cells' held output at their pins in
the whole converter at ff and at ss, 1.62 V, 125 C, and `make flow` routes the sequencer alone. `make layout` and `make pex` draw kok_mem and extract it, and `make test` runs them
first.

All of them need the tools installed on this kind of machine: ngspice 45 with XSPICE and `ivlng`, Icarus
Verilog 13, Magic, Netgen, KLayout, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts
under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib, pytest and
gdstk, and `signoff`. `.ci/run` installs the Python packages, checks for the tools and runs
`make test`. Every package that the project uses was served by its registry, so none was replaced.

## Sign-off

`signoff` is the sign-off tool this project needs (`signoff help`). It runs the benches at the corners
of `signoff/kokiva.limits.toml`, a copy of the locked specification limits, and judges every row. Only
its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which CI prints at the end of every run. The drawn memory cell
(`signoff/kok_mem.toml`) ends in SIGNOFF PASS. The converter (`signoff/kokiva.toml`) is not signed
off: it ends in SIGNOFF OPEN while the rows in the pending list are unmet.

## Benches and CPU time

| Bench | Runs a landing | Wall time a run, clean-clone run of 7eed176 | Plan's budget a run |
|---|---|---|---|
| conv (with the model's block decks) | 3 corners | 52 to 53 min | 12 min |
| aperture | 3 corners | 23 to 27 min | none |
| mem | 3 corners and 12 crossings | 1.3 to 5.1 min | 2 min |
| memmatch | 30 samples at 3 corners | 5 to 11 s a sample | none |
| cmp | 30 samples at 3 corners | 77 to 126 s a sample | 20 s |
| mdac | 3 corners, and at 1.62 V | 3 s | none |
| topshift | 3 corners at -40 and 125 C | 23 to 27 min | 10 min |
| stab | 3 corners, again under two planted faults | 2.1 to 2.3 min | 30 s |
| startup (command bench, branch currents) | 3 corners | 22 min | 3 min |
| overrange | 3 corners | 7.1 to 8.0 min | none |
| model (40 mismatch samples, 100 converters) | 3 corners, again under the mirror and area slips | 6.5 to 7.4 min | 4 min (6 min in the matching plan) |
| logic | once, again under the planted logic slip | 2 s | 5 min with flow |
| flow | once | 3.6 min | 5 min with logic |
| sleep | tt, ss and ff, again under the planted sleep slip | 2.7 to 3.0 min | none |
| wake (command bench, chgtol 1e-16) | 3 corners | 27 to 29 min | none |

Each run is one ngspice thread (the model bench runs three transistor decks or Icarus runs at a
time), so its time is close to its CPU time on a machine whose eight cores are all busy. The times
run from each run's command file to its log's last write in the clean-clone run above, 129 minutes
of wall time in all. For its first 40 minutes a second clean-clone run shared the cores, so the runs
that started then (conv, cmp, topshift, mem at the corners) took up to twice their time in the run
of 6a84d2e (conv 22 to 23 min, cmp 23 to 32 s a sample). conv, topshift, startup, cmp, stab, mem and
the model are over the plan's budgets. conv carries the whole converter with the sequencer in d_cosim for 16 frames, and most of its
time is the evaluation of the clock generator's standard cells at the clock edges, with trtol held at
1 by ngspice because of the XSPICE devices. The options that were tried, and why none but reltol 1e-3
was kept, are in the design notes (Converter benches at four times their CPU budget, Digit latch
flipped inside a long time step). topshift runs at chgtol 1e-16, which the MDAC's digit latches need
at ff and -40 C (design notes, Digit latch flip in topshift at ff, -40 C).

The options were chosen by comparing codes and figures on the same netlist at both settings (the
earlier runs on the schematic, before the layout key):

| Bench | Change | Compared at | Figures before | Figures after | CPU before, after |
|---|---|---|---|---|---|
| conv | `reltol=1e-3` in the deck (the global options keep 1e-4) | tt | codes 9 ... 247, 1.4391 mW, margin 1.731 ns | identical codes, 1.4392 mW, 1.719 ns | 73.9, 42.0 min |
| topshift | `reltol=1e-3` in its decks | tt, -40 C, same inputs | shift 39.86 nA | 39.88 nA | 31.4, 18.8 min |
| topshift | `chgtol=1e-16` (extracted cell) | ff, -40 C | codes 255 255 223 239, no frame near the transition | codes 255 255 255 255, shift 33.09 nA | 7 to 9 min, 14 min |
| cmp | `option noopiter` (gmin stepping without a failed plain start) | tt, means | thresholds 4.0312 and -4.0312 uA | identical decision records | 66, 34 s |
| stab | operating points found once and given to each case's deck as nodesets | tt | 78.84 and 50.07 deg | 78.83 and 50.08 deg | 14.6, 5.0 min |
| startup | `reltol=1e-3` in the deck | tt, ss, ff | settle 0 us, 4 conversions, code error 0 at each | the same at each | 30 to 32, 19 to 20 min |
| conv | no 1 ns maxstep (tstep 10 ns limits) | tt | codes 9 25 41 57 72 ... 247, 1.42935 mW, margin 1.718 ns | frame 4 reads 56, others identical, 1.42963 mW, 1.718 ns | 48.9, 39.0 min, not taken |
| startup | no 1 ns maxstep (tstep 5 ns limits) | tt | settle 0 us, 4 conversions, code error 0 | identical post-script output | 15.6, 12.3 min |
| topshift | no warm-up frame and no 1 ns maxstep | tt, -40 C, same inputs | codes 254 255 254 255, shift 36.52 nA | codes 254 255 254 223, shift 36.85 nA | 18.6, 12.9 min, not taken |
| topshift | no warm-up frame (maxstep kept) | tt, -40 C, same inputs | codes 254 255 254 255, transitions 15.95514 and 15.99165 uA, shift 36.52 nA | codes 254 255 254 255, 15.95511 and 15.99149 uA, shift 36.38 nA | 18.6, 16.9 min |
| cmp | command bench: one operating point, then every decision from its nodesets | tt, 10 samples; tt, ss and ff means | thresholds 3.53..4.41 and -4.47..-3.66 uA over the samples | identical decision records in every sample and at each corner | 80, 30 s a sample; 99, 43 s at ss; 55, 40 s at ff |
| stab | nodesets on the devices' inner nodes too | tt; ff | 150 loop margins, 62.69 and 50.03 deg; 60.00 and 48.03 deg at ff | identical lines at both | 7.6, 3.7 min; 4.2, 2.2 min at ff |
| overrange | no 1 ns maxstep | tt | codes 255 0 0 255, input peak 213.4 mV for 15.5 ns | same codes, 212.3 mV for 15.3 ns | 11.3, 13.6 min, not taken |

These comparisons ran beside other simulations, so their CPU times are longer than an idle machine's.
The rows below the startup row at 1e-3 were compared at tt only, except cmp (also the ss and ff
means), stab (also ff) and the chgtol row (ff, -40 C only). overrange has run at `reltol=1e-3` from
its start and was not compared at 1e-4.

## Repository

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `kokiva.spice` wires them and holds the sequencer's d_cosim instance |
| `layout/kok_mem.py` | the memory cell drawn with gdstk over the kit's Magic generators (`make layout`), also writes `doc/kok_mem_layout.png` |
| `rtl/` | `kokiva_seq.sv`, the sequencer with redundant-digit correction, and its Makefile |
| `model/` | `kokiva_model.sv`, the real-number model around the unchanged sequencer, and its stimulus testbench |
| `flow/` | the sequencer's ORFS design files (sky130hd) and `run.py`, which routes it and prints its slack, violations and power |
| `benches/` | ngspice decks: conv, mem, memmatch, cmp, mdac, topshift, stab, startup, overrange, aperture, and the model's noise deck |
| `python/kokiva/` | measurement code: codes and steering margins, thresholds, start-up settling on branch currents, over-range recovery, aperture delay, DNL, INL and SNDR; the drivers of the command testbenches conv, cmp, stab, topshift, startup, aperture, model, logic and heldconv |
| `tools/merge_fingers.py` | merges the extracted cell's fingers into multi-finger transistors (`make pex`) |
| `tools/gmid.py` | generator of the gm/ID tables in `doc/gmid/` (ngspice DC sweeps of the kit's models) |
| `tools/varsplit.py` | the memory cell's gain and offset variance split by device, from threshold sensitivities at tt, ss and ff |
| `tools/yield.py` | generator of `doc/yield.rst` and `doc/plot_yield.png`, the DNL yield of 1,000 model converters a corner (`make yield`) |
| `tools/crossings.py` | generator of `doc/crossings.rst`, with the crossing corners in `tools/crossings.toml` |
| `tools/heldconv.toml` | configuration of the converter-level held-output testbench (`make held-converter`) |
| `tools/plots.py` | generator of the datasheet's curves `doc/plot_*.png` from the runs of `make plots` in `build/plots/` |
| `signoff/` | configurations (`kokiva.toml` for the converter, `kok_mem.toml` for the drawn cell), locked limits, pending list |
| `tests/` | pytest tests, `cases/` (own test inputs, decks and logic testbenches), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design notes, crossings, plots |
