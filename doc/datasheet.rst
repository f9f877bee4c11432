Kokiva datasheet
================

Kokiva converts a differential sense current of +/-16 uA into an 8-bit offset-binary code at 500 kS/s.
It is built on SKY130 for the telemetry path of a power-management chip and runs from 1.62 to 1.98 V
over -40 to 125 C. The input pins take the current of a load-current mirror directly, so no sense
resistor and no supply headroom are spent on a voltage.

Operation
---------

The converter is a switched-current cyclic converter. One 1.5-bit stage and two ping-pong differential
memory cells (A and B) run ten cycles of a 5 MHz clock per conversion. In cycle 0 cell A samples the
input. In each of cycles 1 to 7 the cell that holds drives the other cell with twice its differential
current, the comparator pair decides a digit d in {-1, 0, +1} on the holding cell's copy, and the MDAC
adds -d FS to the sampling cell's input, so the residue follows r(k+1) = 2 r(k) - d(k+1) FS. Cycle 8
decides the last digit and cycle 9 is idle while the sequencer adds the digits into the code.

A cell whose value no later decision needs tracks with no input and its outputs in its dump: A in
cycles 8 and 9, B in cycles 9 and 0. Every frame therefore starts from quiescent cells, and an over-range
input reads 0 or 255 without disturbing the next conversion (checked at x = +/-24 uA).

The memory cell is the regulated class-A differential cell of the 0.5 um converter (Current mode ADC
design in a 0.5-um CMOS process, section 3.1). Its input diodes are regulated as flipped voltage
followers, so every drain that carries signal sits at one voltage (VX, 0.38 to 0.52 V over corners).
A dummy-compensated nfet_01v8_lvt switch samples the memory gate, the output leg p carries I(M3) minus
a copy of I(M4), so the output is twice the differential input and J and the common part of the
switch charge cancel. A CMFB loop on the input diodes keeps the common-mode current at 32 uA against
the input common mode.

Transfer
--------

With FS = 16 uA, one LSB is 125 nA and the ideal code is

    code = floor(128 (x / FS + 1) + 1/4), clamped to 0..255,

so every transition sits 1/4 LSB (31 nA) below the plain binary one. The offset comes from the last
digit, which is decided against the -FS/4 threshold instead of zero. The code is

    code = 128 + sum(d(k) 2^(7-k), k = 1..7) - [d(8) = -1], clamped to 0..255.

For example, x = +10 uA gives 208 and x = -15 uA gives 8. While ``rst_n`` is low, and from its release
to the first frame, both cells track with their outputs in the dumps, so the memory gates leave reset
charged and the first code after reset is valid.

The curves below come from the real-number model (``model/kokiva_model.sv``), whose parameters the
model bench fits at the corner from decks of the extracted kok_mem and of the kok_cmp, kok_mdac and
kok_bias schematics. The ramp runs without noise, at 32 conversions an LSB and 4.5 uA past both ends,
because noise would dither the histogram and hide a missing code. The tone carries the sampling noise
that ``benches/model_noise.sp`` estimates by a .noise analysis of the memory cell.

.. figure:: plot_transfer.png
   :alt: Model transfer at tt, with DNL and INL against code
   :width: 80 %

   Model transfer at tt, with DNL and INL from ``python/kokiva/linearity.py`` (worst DNL -0.03 LSB,
   worst INL +0.07 LSB, no missing code). Run ``signoff sim signoff/kokiva.toml model --corner tt``
   on 2026-12-22 at revision f075fa3, drawn by ``tools/plots.py`` (``make plots``).

.. figure:: plot_spectrum.png
   :alt: Spectrum of the model's coherent tone at tt
   :width: 80 %

   Spectrum of a 15.5 uA tone of 1967 cycles in 4096 conversions (240.11 kHz) in the model at tt,
   with no window. Bin 0 holds the mean code less 127.5. The SNDR is 47.3 dB, and its noise is an
   estimate from .noise, not a transient noise simulation. Same model run as above, drawn by
   ``tools/plots.py`` (``make plots``).

Comparator thresholds
---------------------

The comparator pair decides each digit on the holding cell's copy, at +4 uA (thr_hi) and -4 uA
(thr_lo) referred to x. Each threshold may lie from 2.5 to 5.5 uA and from -5.5 to -2.5 uA. The cmp
bench finds a threshold by bisection in 62 nA steps, once with the other cell's residue on either side
of it, and reports the one farther from nominal. Over 30 mismatch samples a corner, mean +/- 3 sigma
of thr_hi spans 3.06..4.80 uA at tt, 2.90..5.06 uA at ss and 2.91..4.33 uA at ff, and that of thr_lo
spans -4.82..-3.35, -5.06..-3.33 and -4.34..-3.12 uA (clean-clone run of revision 7eed176). The
figure below is from an earlier run, before the memory cell was re-biased.

.. figure:: plot_thresholds.png
   :alt: thr_hi and thr_lo of 30 mismatch samples at tt, ss and ff, with their limits
   :width: 80 %

   Thresholds of 30 mismatch samples a corner, with mean +/- 3 sigma beside each corner and the
   limits dashed. The 62 nA steps of the bisection show as rows of equal values. Run
   ``signoff sim signoff/kokiva.toml cmp --corner tt,ss,ff -j 2`` on 2026-12-22 at revision f075fa3,
   with kok_cmp from its schematic and kok_mem from its extraction, drawn by ``tools/plots.py``
   (``make plots``).

Matching
--------

The memory cell is a mirror, so its devices' mismatch is not cancelled. Each cell has a gain error and
an output offset of its own, and the model converter takes both, with the comparator thresholds, from
fixed-seed mismatch samples that the model bench runs at its own corner. The figures below are mean
+/- 3 sigma of 30 samples of the extracted cell (memmatch in the clean-clone run of revision
7eed176, 2026-12-24). Both rows are still missed, and the design notes give the split of
the variance by device and the attempts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - cell gain error
     - +/-0.6 %
     - -1.03..1.02 %
     - -1.22..1.15 %
     - -0.84..0.93 %
   * - cell output offset
     - +/-1.0 uA
     - -0.83..1.22 uA
     - -1.01..1.49 uA
     - -0.67..0.98 uA

The DNL yield is the share of model converters that keep every code with DNL within 0.75 LSB. Over
1,000 converters a corner (``make yield``) it is 100 % at tt, 99.8 % at ss (2 converters over 0.75 LSB, none missing a code) and 100 % at ff,
against a goal of 99.9 % at every corner. That run had the bias sources at l = 8, which were taken
back later (Design notes), and was not repeated on the final cell.

.. figure:: plot_yield.png
   :alt: Histogram of the worst DNL of 1,000 model converters at tt, ss and ff
   :width: 80 %

   Worst |DNL| of each of 1,000 model converters a corner, drawn by ``tools/yield.py``
   (``make yield``), which names its run in ``doc/yield.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iinp, iinn
     - current in
     - Icm + x and Icm - x into the IP, x within +/-16 uA, Icm within +/-4 uA; the pins sit near VX
   * - iref
     - current in
     - 8 uA reference, sunk by the bias tree
   * - clk
     - in
     - 5 MHz, 50 % duty
   * - rst_n
     - in
     - asynchronous assert, synchronous release
   * - code7..code0
     - out
     - corrected code, offset binary
   * - valid
     - out
     - high for one cycle when a new code is registered
   * - sleep
     - in
     - 0 converts every frame; 1 selects timed mode, asleep between single conversions (synchronised
       inside, taken at the end of a frame)
   * - interval7..interval0
     - in
     - timed mode's period, (interval + 1) x 256 clock cycles (51.2 us to 13.1 ms at 5 MHz), read at
       each wake
   * - ref_en
     - out
     - high while the analog part is powered; the host gates iref with it

Timing
------

Every rising clock edge starts a swap, break before make. The sampling switches open within 1 ns of the
edge, the input steering, the comparator's cell select and the outputs of the cell that held until
now change on a clock delayed by about 2 ns, and the new sampling switch closes about 4 ns after the
edge (non-overlap 3.0 ns at ff, 3.8 ns at tt and 6.0 ns at ss, from the clock generator's timing deck).
The comparator's clear ends and its strobe starts about 25 ns after the edge, and the MDAC's digit
latch is transparent until the MDAC window opens, 46 ns after the edge at tt (42 ns at ff and 58 ns at
ss, 1.62 V, 125 C). Then the MDAC's -d FS and the holding cell's outputs move onto the sampling cell
together and stay there until the next edge. Until then the holding cell's outputs sit in its own
dump, so the sampling cell never takes twice a residue without its correction. The sequencer changes
its requests and reads the latched digit on the falling edge.

Cell A does not sample the input at its switch edge. The switch and the memory gate (about 2 pF) form
an RC, so a moving input is held as it was an aperture delay earlier. A tone on transistors puts the
delay at 11.4 ns at tt, 18.4 ns at ss and 12.0 ns at ff, and read at that instant every one of its
sixteen codes is within 1 LSB, against 2 to 3 LSB at the edge itself (``signoff sim
signoff/kokiva.toml aperture``, a 15.5 uA tone at 218.75 kHz, one run a corner on 2026-12-23). The
model bench measures the delay again in its own held-output deck (11.3, 18.3 and 11.5 ns at tt, ss and
ff), and the model samples its input that long before the edge.

Timed mode
----------

With sleep = 1 the converter sleeps between single conversions. The sequencer holds the analog part
powered down, and its own timer wakes it every (interval + 1) x 256 clock cycles, counted from the
previous wake. A wake lowers pd and raises ref_en, waits 25 cycles (5 us) with every request at zero,
runs one frame exactly as in continuous mode, registers the code with its valid pulse and raises pd at
the same falling edge. The analog part is therefore powered for 35 cycles (7 us) a wake. With sleep = 0
the converter converts every frame as before.

.. figure:: plot_wake.png
   :alt: A timer wake at tt: pd, a bias line, a J source, a cascode gate, the supply current and valid
   :width: 85 %

   A timer wake at tt on transistors, drawn by ``tools/plot_timed.py`` (``make timed-plots``) from
   the wake testbench's run at revision 51f0377 (``signoff sim signoff/kokiva.toml wake``,
   2026-12-23). The dashed lines mark the first cycle of the frame and the sleep entry.

The sequencer's clock comes from the clock pin through its own buffer, so its timer counts through
sleep. Everything else in kok_clkgen runs from a kit clock gate (sky130_fd_sc_hd__dlclkp_2) at the pin,
whose latch takes not-pd while the clock is low. In sleep the gated clock rests low, the requests are
all zero, both cells' sampling switches stay closed, and no switch, delay line or MIM moves. Inside
the sequencer the frame logic and the upper part of the timer run on gated clocks too, so only nine
flops and two clock gates see every edge.

pd reaches every analog leaf with its complement. It pulls the NMOS bias gates to vss and the PMOS
bias gates to vdd, so no branch conducts, and it holds every other gate and both cells' inputs at a
rail. The input pins are steered into the MDAC's dump in sleep, where the dump diode is held fully on,
so the sense mirror keeps a path at a few mV and the host may keep driving the inputs. The iref pin
is pulled down once the host stops iref on ref_en. The cross mirror's cascode gates in kok_mem (about
1.9 pF each) are pulled to vss, the side from which their drain amplifiers recharge them at a large
current, rather than to vdd, from which only the 0.5 uA sinks would bring them back. About 0.5 us into
a wake, once the bias line has recharged the cells' PMOS bias gate, these gates and the MDAC's cascode
gates overshoot the supply by up to 0.4 V and are back at their working value about 1.5 us later. The
wake wait covers this with room to spare, but the overshoot is an open item (Design notes, Cascode
gates above the supply on waking).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sleep current from vdd (analog part and clock generator, clock running; the kit's standard
       cells without their own wiring capacitance, which would add to the clock generator's share)
     - 0.126 uA
     - 0.100 uA
     - 4.03 uA
   * - wake time, every bias branch within 1 % of its value at the end of the wake wait
     - 1.7 us
     - 1.7 us
     - 1.3 us
   * - first code after a wake, held input and input stepped during sleep
     - 0 LSB
     - 1 LSB
     - 0 LSB
   * - charge drawn by a wake above the sleep current
     - 5.07 nC
     - 4.97 nC
     - 5.39 nC
   * - timed-mode power at interval = 19, analog part and clock generator
     - 9.1 uW
     - 8.0 uW
     - 18.4 uW

Figures from the clean-clone run of 7eed176 (``.ci/run``, 2026-12-24). The sleep current is the sleep
testbench's at each corner, and every other figure is the wake testbench's.

The sequencer itself draws 3.65 uW asleep and 3.76 uW on average at interval = 19 (the routed
netlist in a gate-level timed-mode run, the larger of the flow's two Liberty corners), so timed mode at
one conversion every 1.024 ms comes to 12.8 uW at tt against the 20 uW budget. The average power
falls with the interval as the charge of a wake is spread over a longer period, until the sleep
current sets the floor.

.. figure:: plot_timed_power.png
   :alt: Average power in timed mode against interval at tt
   :width: 75 %

   Average power at tt against interval, computed by ``tools/plot_timed.py`` from the same wake run's
   charge per wake and sleep current and the sequencer power of a flow run at revision ac398bd.

Mode changes
~~~~~~~~~~~~

sleep passes a two-flop synchroniser and is taken at the end of a frame. When sleep rises during
continuous frames, the frame in progress gives its code and the converter sleeps from that edge, and
the timer counts its first period from there. When sleep falls while the converter sleeps, it wakes at
once, so its first code comes one wake wait and one frame later and continuous frames follow. When sleep
falls during a wake wait or a timed frame, that frame is followed by continuous frames with no extra
wait. A change within the last two cycles of a frame takes effect one frame later. A host that toggles
sleep after every code gets one code a wake wait and a frame (7 us), each after a full wake wait.

While rst_n is low, pd follows the sleep pin, so a reset with sleep = 0 keeps the analog part powered
as before, and a reset while asleep leaves the converter asleep. After a release with sleep = 1 the
converter sleeps one full period before its first wake and gives no valid pulse until that wake's frame
has ended.

interval is read at every wake, at the entry into timed mode and while reset is held, so a new value
counts from the next wake. It has no synchroniser, so the host should change it while ref_en is high
after a wake, when the next read is at least 256 cycles away. A change in the cycle of a read can load a
mix of the old and new values for one period.

The timer counts the clock. If the host stops clk in timed mode, the converter never wakes, and if it
stops clk while the converter is awake, the held currents droop and the code of that frame is lost.
Neither case is simulated.

Memory cell layout
------------------

.. figure:: kok_mem_layout.png
   :alt: Layout of kok_mem, drawn by layout/kok_mem.py
   :width: 60 %

   kok_mem as drawn by ``layout/kok_mem.py`` (``make layout``), which also writes this picture.

kok_mem is drawn by a short gdstk script from its own netlist. Every transistor comes from the PDK's
Magic generator at the netlist's length and finger width, so a size change in
``netlist/kok_mem.spice`` moves into the layout at the next ``make layout``. The devices stand in rows,
NMOS at the bottom and PMOS at the top. Each device has its source strap below and its drain strap
across the middle on met2, and three met2 stubs rise from source, gate and drain to a channel of met3
tracks above the row, one track a net, with a via only on the stub's own track. Nets used in more than
one channel reach met4 spines on the right, and the ten MIM capacitors stand in a column beside them,
each top plate joined to its spine on met5. The wiring adds 0.2 to 0.55 pF to each compensation node,
so the MIMs on yp, yn and cm are their design values less that wiring, and those on kp, kn and the
cross mirror's cascode gates are smaller than the schematic's first values.

The memory devices of both sides (M1, M3, M10 and M11) form one common-centroid array of two-finger
units in four rows, with a dummy of the array's own device at each row end. Every row holds each
full-size device twice and each half-size copy once, and the two halves of a row mirror each other
with p and n swapped. Every device of the set then has its centroid at the array centre and the same
second moments (16.25 unit pitches squared across and 1.25 row pitches squared up, printed and checked
by the script), so a gradient that curves, such as heat at 125 C, reaches every device alike. The
PMOS cross mirror is drawn the same way (8.25 and 1.25) with dummies at vdd, and the J sources share
2 x 12 um units in two rows of the one vdd n-well. The four cascodes whose body is their source each sit in their own n-well.

The nineteen power-down pulls are small devices placed beside the nodes they hold, outside the
matched arrays. The pulls of yp and yn sit beside the CMFB sense copies rather than beside the sampling
switches, because a pull next to a switch raised the gp-to-yp coupling from 1.9 to 2.7 fF.

The memory gates are the sensitive nets. gp and gn run between vss shields across every row they
use, the switch clocks run below them across the row, and in each channel the nets of one side are
mirrored against their partners about a vss shield, so common nets couple to both sides alike.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 298.9 x 391.2 um (116,952 um2)
   * - devices
     - 112 in the netlist (102 MOS, 10 MIM), 19 of them the power-down pulls, extracted as 436
       fingers, merged into 104 multi-finger transistors for simulation
   * - DRC (KLayout deck and Magic full rules)
     - no errors
   * - LVS (netgen)
     - match
   * - wiring capacitance (C-only extraction, sum over nets)
     - 13,073 fF (``signoff run signoff/kok_mem.toml``, 2026-12-24)
   * - held output error, extracted, mem bench, both cells (limit 60 nA)
     - 18.7 nA at tt, 34.1 nA at ss, 35.7 nA at ff, and at most 44.8 nA over the twelve crossings of
       1.62 and 1.98 V with -40 and 125 C at tt, ss and ff (ff, 1.62 V, 125 C) (``signoff sim
       signoff/kokiva.toml mem``, one run each, 2026-12-24)
   * - ports
     - vdd vss inp inn outp outn cpp cpn ibias s sb drv drvb pd pdb, labelled on met3

The converter's benches run the extraction with its fingers merged (``make pex``). The mem bench
runs both cells in frames of three cycles. A samples the pins and holds into B, and B samples A's
twice-residue with an ideal stand-in for the MDAC's -d FS, which arrives with A's outputs 60 ns after
the swap, later than the converter's MDAC window at every corner, and then holds into A. At tt the held
output (I(outp) - I(outn))/2, averaged over the last 25 ns of each hold, stays within 13.2 nA of 2x
for A from -16 to +16 uA and within 5.4 nA for B from -32 to +32 uA. The worst case is 18.7 nA, A at
x = +16 uA with a common-mode input of +4 uA.

``make held-converter`` reads the same figure in the whole converter on transistors, with a 0 V source
in series with each signal pin of both cells, for x = +5.3, -15.6 and +15.6 uA. Every hold in cycles 1
to 7 is compared with twice what reached the same cell at the end of its sample (B's hold of cycle 8
goes to its dump and is not read). At ff it reads at most 14.3 nA and at ss, 1.62 V, 125 C at most
21.4 nA, over 21 holds each (one run each at revision 46cee7a, 2026-12-24).

.. figure:: plot_held_error.png
   :alt: Held-output error of the extracted kok_mem against its held output at tt, both cells, with the 60 nA limit
   :width: 80 %

   Held-output error of the extracted kok_mem at tt against the held output, one point for each cell
   in each 600 ns frame, with the 60 nA limit dashed. Run ``signoff sim signoff/kokiva.toml mem
   --corner tt`` on 2026-12-24, whose deck writes each frame's errors to ``mem_held.txt`` and
   ``mem_residue.txt``, drawn by ``tools/plots.py`` (``make plots``).

Sequencer layout
----------------

The sequencer is synthesised and routed on sky130hd by the stock OpenROAD flow (ORFS), run by
``flow/run.py`` (``make flow``, and the command testbench ``flow``). Yosys reads the RTL with
read_slang. The flow times and repairs the block at two Liberty corners at once, ss at -40 C and
1.60 V for setup and ff at -40 C and 1.95 V for hold. These are the kit's nearest views to the
specification's 1.62 to 1.98 V and -40 to 125 C, because the kit has no view above 100 C and at
1.60 V its cells are slower cold than hot. Every cell and net delay is derated by 5 %, early and late.

The clock is the 5 MHz clock from kok_clkgen, and the port budgets count from its rising edge.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Reason
   * - qhi, qlo
     - arrive 20 to 60 ns after the edge
     - the MDAC's digit latch is transparent from about 25 to 45 ns, and the digit is read at the
       falling edge
   * - rst_n
     - arrives 0 to 10 ns after the edge
     - asynchronous, its release is taken by two registers
   * - phase_a, phase_b, in_sel, csel_req, cmp_en, dac_en, code, valid
     - 10 ns before the next rising edge, 20 fF load
     - registered at the rising edge by kok_clkgen or by the chip's logic

The power is the flow's own report_power with OpenSTA's default activity, which toggles every input
0.1 times a clock cycle and propagates through the registers and gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack (slow corner, qhi to the digit sum)
     - 36.0 ns, 38.9 ns at the fast corner
   * - worst hold slack (fast corner, reset synchroniser)
     - 0.12 ns, 0.53 ns at the slow corner
   * - detailed-route DRC and antenna violations
     - 0
   * - power at 5 MHz
     - 23.1 uW at the fast corner, 15.6 uW at the slow corner
   * - cells
     - 226 (33 registers), 1924 um2 in a die of 75 x 75 um
   * - run time of the flow, two threads
     - 94 to 111 s CPU and 74 to 88 s wall over five runs, with the machine's 8 cores busy

Changes from the original
-------------------------

The 0.5 um converter is a seven-stage pipeline at 5 V and 20 MS/s. Kokiva folds it into one stage used
eight times, because telemetry needs 500 kS/s. At 1.8 V there is no room for stacked cascodes, so every
signal drain in the memory is regulated at VX instead. Full scale drops from +/-64..256 uA to +/-16 uA
to meet the power limit. The voltage-to-current converter is gone, because the sense mirror drives the
pins directly. The comparator decides on the holding cell after the swap rather than on the tracking
copy, and each cell has its own pair of comparator legs, selected at the preamplifier gates. The MDAC's
cross-point drivers switch at a high crossing point for 1.8 V logic levels.
