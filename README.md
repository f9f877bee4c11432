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
        | kok_bias |---------------------->| kok_clkgen  (hd cells)|<--- requests ---+
        +----------+   to every block      +--+------+------+------+                 |
                                              |s,sb  |drv   |clr,strobe,load,toa,tob |
 iinp ---+                                    v      v      v                        |
 iinn ---+--> kok_mdac input steering --> +---------+  2x  +---------+           +---------+
              (cycle 0 into A, else dump) |kok_mem A|----->|kok_mem B|           |kokiva_  |
                                          |         |<-----|         |           |seq (RTL)|
              kok_mdac: -d FS into the    +----+----+  2x  +----+----+           |d_cosim  |
              sampling cell, own digit         | copy x         | copy x         +----+----+
              latch, dump                      v                v                     |
                      ^                   +-----------------------------+   qhi,qlo   |
                      +---- dhi, dlo -----| kok_cmp: legs, preamps,     |------------>+--> code7..0
                                          | StrongARM, SR, cell select  |                   valid
                                          +-----------------------------+
```

## Results

Unless a line says otherwise, every figure below comes from one `make test` on a clean clone (`signoff run
signoff/kokiva.toml`, 2026-12-22, revision d3384fa, 70 minutes of wall time), on the schematic netlists,
which no longer carry kok_mem's estimated wire loads.
The memory cell is now drawn (`layout/kok_mem.py`) and passes DRC and LVS in `signoff/kok_mem.toml`. Its
extracted held output was measured once there (`signoff run -j 2 signoff/kok_mem.toml`, revision 7f50fe1):
127.8, 61.4 and 242.0 nA at tt, ss and ff, every miss on the first measured frame, every later frame
within 26 nA. The converter's benches still simulate the schematic, because the extracted cell has no
layout key in `signoff/kokiva.toml` yet.
Rows that are not met stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Source | Extracted | Status |
|---|---|---|---|---|---|---|---|
| codes_typical (16 DC inputs) | at most 2 LSB | 1 LSB | | | schematic | not simulated | met |
| codes (16 DC inputs) | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | schematic | not simulated | met |
| held_output | at most 60 nA | 31.6 nA | 34.6 nA | 19.9 nA | schematic | 127.8 / 61.4 / 242.0 nA | missed after extraction |
| threshold_high, mean +/- 3 sigma | 2.5 to 5.5 uA | 3.14..4.96 | 3.13..5.13 | 2.90..4.50 | schematic, 30 samples | not simulated | met |
| threshold_low, mean +/- 3 sigma | -5.5 to -2.5 uA | -4.68..-3.38 | -4.90..-3.30 | -4.24..-3.10 | schematic, 30 samples | not simulated | met |
| top_shift at -40 C / 125 C | at most 125 nA | 36.7 / 33.9 nA | 42.6 / 44.2 nA | 38.4 / 23.6 nA | schematic | not simulated | met |
| power (1.8 V, 27 C) | at most 2.5 mW | 1.43 mW | | | schematic | not simulated | met |
| cmfb_phase_margin | at least 45 deg | 62.7 | 66.8 | 60.0 | schematic | not simulated | met |
| regulation_phase_margin | at least 45 deg | 49.9 | 52.4 | 47.9 | schematic | not simulated | met |
| startup (10 us ramp) | at most 5 us | 0 us | 0 us | 0 us | schematic | not simulated | met |
| dnl, missing_codes, sndr, model_agreement | | | | | model | | model not built |
| logic_bench, logic_reset | | | | | | | logic bench not built |
| setup_slack, hold_slack, route_violations | | | | | | | flow not run |

The project's own rows, also judged by `signoff run`:

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| startup_converts | at most 2 LSB | 1 | 0 | 0 | met |
| mem_offset, mean +/- 3 sigma | -1.0 to 1.0 uA | -1.34..1.17 uA | -1.62..1.41 uA | -1.34..1.19 uA | missed |
| mem_gain_match, mean +/- 3 sigma | -0.6 to 0.6 % | -1.22..1.03 % | -1.47..1.18 % | -1.81..1.73 % | missed |
| mdac_full_scale | -0.6 to 0.6 % | -0.05 % | -0.05 % | -0.07 % | met |
| bias_line_resistance (1.62 V) | at least 80 MOhm | 313 MOhm | 238 MOhm | 383 MOhm | met |
| over_range | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | met |

The sixteen inputs sit at code centres from 8 to 248 and read 9, 25, 41, 57, 72 ... 184, 199, 215, 231,
247 at tt, so the converter's gain error is about -0.8 %, of which the bench reference's 20 MOhm
accounts for about 0.7 %. At ss and ff only frame 4 (56) and, at ss, frame 13 (200) differ. The
first frame after reset is judged like every other. Other figures printed in the same run: held-output
copy gain error, switch overdrive at the 52 uA case 190 mV at ss (`mem.sw_ov_mv`), memory cell
current 272 uA at tt (`mem.cell_current_ua`), and the worst time from a sampling switch's fall to the
next steering change (`conv.steer_margin_ns`, below).
The clean-clone run above is the first after the clock generator began resting the memory cells in
their idle cycles and after the MDAC's source clamp: over_range reads 1 LSB at every corner, where the
run before these changes read 8, 8 and 12 LSB, and conv's steering margin is 1.24, 1.71 and 3.24 ns at
ff, tt and ss. The mdac bench now prints the source current 50 ns after a 15 ns pull of its output
(`mdac.src_recovery_na`, 4.4 to 9.0 nA at tt, ss, ff and at 1.62 V, from `signoff sim` runs).
`make crossings` ran mem, cmp and mdac at six crossings (`doc/crossings.rst`): the held output is at
most 50.5 nA there (ss, 1.62 V, 125 C), above the 45 nA that leaves 25 % for extraction. The review
cases and the test or run that covers each are in the Design review document in `doc/`.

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
the model, mem and cmp testbenches and draws the datasheet's curves, and `make flow` routes the
sequencer alone. `make layout` and `make pex` draw kok_mem and extract it, and `make test` runs them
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
the pending list `signoff/pending`, which CI prints at the end of every run. Nothing in this
repository is signed off yet.

## Benches and CPU time

| Bench | Runs a landing | Time a run, clean-clone run | Time a run at tt, now | Plan's budget a run |
|---|---|---|---|---|
| conv | 3 corners | 53 to 54 min | 49 min (unchanged) | 12 min |
| mem | 3 corners | 1.5 to 1.7 min | | 2 min |
| memmatch | 30 samples at 3 corners | 12 to 23 s | | none |
| cmp | 30 samples at 3 corners | 57 to 121 s | 30 s | 20 s |
| mdac | 3 corners, and at 1.62 V | 3 to 4 s | | none |
| topshift | 3 corners at -40 and 125 C | 20 to 26 min | 17 min | 10 min |
| stab | 3 corners, again under the planted fault | 6.0 to 7.6 min | 3.7 min | 30 s |
| startup | 3 corners | 30 to 32 min at reltol 1e-4, 19 to 20 min at 1e-3 | 12.3 min | 3 min |
| overrange | 3 corners | 16 to 17 min | 11.3 min (unchanged) | none |

Each run is one ngspice thread, so its time is its CPU time on a machine whose eight cores are all
busy. The clean-clone times come from the run folders of one `make test`, which took 96 minutes
of wall time (the sign-off's spec check 86 minutes, the planted fault 7) and about 660 CPU-minutes in all, against the plan's 190 CPU-minutes and 30-minute aim.
The later clean-clone run of d3384fa, with the faster cmp, stab, startup and topshift decks, took
70 minutes of wall time and 444 CPU-minutes, of which `signoff/kok_mem.toml` (DRC, LVS, extraction,
the held output on the extracted cell and the layout fault) took about 6 minutes.
The times "now" are single `signoff sim` runs at tt (topshift at -40 C, cmp per sample over ten
samples) on a machine with five to eight busy cores, taken from the comparisons below. No whole
`make test` has been run since, so its wall time with these changes is not measured.
The same decks on a half-loaded machine ran about twice as fast (cmp 34 s a sample, stab 5 min), so
much of the time is the machine's own contention. conv, topshift, cmp, stab and startup are still over
their budgets. conv carries the whole converter with the sequencer in d_cosim for 16 frames, and most
of its time is the evaluation of the clock generator's standard cells at the clock edges, with trtol
held at 1 by ngspice because of the XSPICE devices (design notes, Converter benches at four times
their CPU budget). stab probes eleven loops, the differential ones in two modes, at five operating
points in sample and in hold (300 sweeps against the first cut's 40).

The options were chosen by comparing codes and figures on the same netlist at both settings:

| Bench | Change | Compared at | Figures before | Figures after | CPU before, after |
|---|---|---|---|---|---|
| conv | `reltol=1e-3` in the deck (the global options keep 1e-4) | tt | codes 9 ... 247, 1.4391 mW, margin 1.731 ns | identical codes, 1.4392 mW, 1.719 ns | 73.9, 42.0 min |
| topshift | `reltol=1e-3` in its decks | tt, -40 C, same inputs | shift 39.86 nA | 39.88 nA | 31.4, 18.8 min |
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
The comparisons below the startup row at 1e-3 were made at tt only, except cmp (also the ss and ff means) and stab (also ff).
The two-frame experiments behind the rejected options (trtol, bypass, gear) are in the design notes.
overrange has run at `reltol=1e-3` from its start and was not compared at 1e-4. The startup
comparison was made after the clean-clone run, so that run's startup times are at 1e-4.

## Repository

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `kokiva.spice` wires them and holds the sequencer's d_cosim instance |
| `layout/kok_mem.py` | the memory cell drawn with gdstk over the kit's Magic generators (`make layout`), also writes `doc/kok_mem_layout.png` |
| `rtl/` | `kokiva_seq.sv`, the sequencer with redundant-digit correction, and its Makefile |
| `model/` | `kokiva_model.sv`, the real-number model around the unchanged sequencer, and its stimulus testbench |
| `flow/` | the sequencer's ORFS design files (sky130hd) and `run.py`, which routes it and prints its slack, violations and power |
| `benches/` | ngspice decks: conv, mem, memmatch, cmp, mdac, topshift, stab, startup, overrange, and the model's noise deck |
| `python/kokiva/` | measurement code: codes and steering margins, thresholds, start-up settling, over-range recovery, DNL, INL and SNDR; the drivers of the command testbenches conv, cmp, stab, topshift, model and logic |
| `tools/merge_fingers.py` | merges the extracted cell's fingers into multi-finger transistors (`make pex`) |
| `tools/gmid.py` | generator of the gm/ID tables in `doc/gmid/` (ngspice DC sweeps of the kit's models) |
| `tools/crossings.py` | generator of `doc/crossings.rst`, with the crossing corners in `tools/crossings.toml` |
| `tools/plots.py` | generator of the datasheet's curves `doc/plot_*.png` from the runs of `make plots` in `build/plots/` |
| `signoff/` | configurations (`kokiva.toml` for the converter, `kok_mem.toml` for the drawn cell), locked limits, pending list |
| `tests/` | pytest tests, `cases/` (own test inputs, decks and logic testbenches), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design notes, crossings, plots |
