# Kokiva

Kokiva is an 8-bit current-input converter IP on SKY130 for the telemetry path of a power-management
chip. It takes a differential sense current of +/-16 uA straight from a load-current mirror and returns
an offset-binary code at 500 kS/s, from 1.62 to 1.98 V and -40 to 125 C. It is a switched-current cyclic
converter: one 1.5-bit stage with two ping-pong differential memory cells runs ten cycles of a 5 MHz
clock per conversion. The memory cell is the regulated class-A differential cell of the 0.5 um
switched-current pipeline (Current mode ADC design in a 0.5-um CMOS process, section 3.1), whose
output is twice its differential input with J and the common part of the switch charge cancelled.
The datasheet is `doc/datasheet.rst`.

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

RESULTS_TABLE

## Running it

The converter's main job, one conversion run at typical (sixteen inputs across full scale and their
codes, printed as `code_fNN` against `ideal_fNN`):

    make convert

The project's tests (the Python and RTL tests, then `signoff run` whole on every configuration in
`signoff/`):

    make test

Both need the tools installed on this kind of machine: ngspice 45 with XSPICE and `ivlng`, Icarus
Verilog 13, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and
`signoff`. `.ci/run` installs the Python packages and runs `make test`.

## Sign-off

`signoff` is the sign-off tool this project needs (`signoff help`). It runs the benches at the corners
of `signoff/kokiva.limits.toml`, a copy of the locked specification limits, and judges every row. Only
its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which CI prints at the end of every run. Nothing in this
repository is signed off yet.

## Benches and CPU time

CPU_TABLE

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
