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

Every figure below comes from `make test` on a clean clone of this revision (`signoff run
signoff/kokiva.toml`, 2026-12-21), on the schematic netlists with estimated wire loads. Nothing is from
an extracted layout or from the model yet, because neither exists. Rows that are not met stand in
`signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| codes_typical (16 DC inputs) | at most 2 LSB | 1 LSB | | | schematic | met |
| codes (16 DC inputs) | at most 2 LSB | 1 LSB | 1 LSB | 3 LSB | schematic | missed at ff |
| held_output | at most 60 nA | 59.5 nA | 45.5 nA | 52.3 nA | schematic (layout not drawn) | met on the schematic |
| threshold_high, mean +/- 3 sigma | 2.5 to 5.5 uA | 2.45..5.62 | 2.13..6.01 | 2.47..5.14 | schematic, 30 samples | missed |
| threshold_low, mean +/- 3 sigma | -5.5 to -2.5 uA | -5.78..-2.49 | -6.14..-2.23 | -5.29..-2.46 | schematic, 30 samples | missed |
| top_shift at -40 C / 125 C | at most 125 nA | 50.3 / not measured | 67.1 / not measured | 50.0 / not measured | schematic | not measured at 125 C |
| power (1.8 V, 27 C) | at most 2.5 mW | 1.44 mW | | | schematic | met |
| cmfb_phase_margin | at least 45 deg | 81.8 | 82.4 | 82.2 | schematic | met |
| regulation_phase_margin | at least 45 deg | 55.0 | 56.5 | 53.3 | schematic | met |
| startup (10 us ramp) | at most 5 us | 1.6 us | 1.4 us | 2.2 us | schematic | met |
| startup_converts (own row) | at most 2 LSB | 0 | 0 | 1 | schematic | met |
| dnl, missing_codes, sndr, model_agreement | | | | | model | model not built |
| logic_bench, logic_reset | | | | | | logic bench not built |
| setup_slack, hold_slack, route_violations | | | | | | flow not run |

At tt the sixteen inputs, placed at code centres from 8 to 248, give codes 9, 25, 41, 57, 72 ... 184,
199, 215, 231, 247, so the error is a gain error of about -0.8 %. The 20 MOhm of the bench reference
alone accounts for 0.7 % of it (54 nA more reference current at 1.8 V). Other figures printed by the benches in the same run:
switch overdrive at the 52 uA case 167 mV at ss (`mem.sw_ov_mv`), copy gain error -0.10 % at tt
(`mem.gain_err_pct`), memory cell current 288 uA at tt (`mem.cell_current_ua`), and the worst time
from a sampling switch's fall to the next steering change 1.2 ns at ff, 1.7 ns at tt and 3.2 ns at ss
(`conv.steer_margin_ns`). The review cases and the test or run that covers each are in the Design
review document in `doc/`.

## Running it

The converter's main job, one conversion run at typical (sixteen inputs across full scale and their
codes, printed as `code_fNN` against `ideal_fNN`):

    make convert

The project's tests (the Python and RTL tests, then `signoff run` whole on every configuration in
`signoff/`):

    make test

Both need the tools installed on this kind of machine: ngspice 45 with XSPICE and `ivlng`, Icarus
Verilog 13, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and
`signoff`. `.ci/run` installs the Python packages and runs `make test`. Every package that the
project uses was served by its registry, so none was replaced.

## Sign-off

`signoff` is the sign-off tool this project needs (`signoff help`). It runs the benches at the corners
of `signoff/kokiva.limits.toml`, a copy of the locked specification limits, and judges every row. Only
its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which CI prints at the end of every run. Nothing in this
repository is signed off yet.

## Benches and CPU time

| Bench | Runs a landing | Time a run | Plan's budget a run |
|---|---|---|---|
| conv | 3 corners | 25 to 27 min | 12 min |
| mem | 3 corners | 13 s | 2 min |
| cmp | 30 samples at 3 corners | 27 s | 20 s |
| topshift | 3 corners at -40 and 125 C | 9 to 12 min | 10 min |
| stab | 3 corners | 16 s | 30 s |
| startup | 3 corners | 9 min | 3 min |

Each run is one ngspice thread, so its time is its CPU time. The times come from the run folders of
`make test` on a clean clone on an otherwise idle 8-core machine, which took 29 minutes of wall time
and 210 CPU-minutes in all (the plan budgeted about 190 CPU-minutes and a 30-minute aim). The conv
deck dominates, because every transient carries about 780 transistors, half of them in the clock
generator's kit cells. The same run beside other simulations took 51 minutes.

## Repository

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `kokiva.spice` wires them and holds the sequencer's d_cosim instance |
| `rtl/` | `kokiva_seq.sv`, the sequencer with redundant-digit correction, and its Makefile |
| `benches/` | plain ngspice decks: conv, mem, cmp, topshift, stab, startup |
| `python/kokiva/` | measurement code: codes and steering margins, thresholds, start-up settling |
| `tools/gmid.py` | generator of the gm/ID tables in `doc/gmid/` (ngspice DC sweeps of the kit's models) |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | pytest tests, `cases/` (own test inputs and decks), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design notes |
