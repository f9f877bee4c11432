Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each
finding below is a failing case worked by hand through the plan, the fix that went into the plan, and the
test or run that now covers it. A second reading of the fixed plan added cases R1 to R5. Rows marked
"pending" are on the pending list (``signoff/pending``) until their part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - At ss, 1.62 V, -40 C with 52 uA in a memory leg, the memory gate could reach 1.05 V and a
       regular NMOS switch would never turn on.
     - nfet_01v8_lvt switch, memory gate in moderate inversion (0.73 V at 52 uA, ss, -40 C), at least
       150 mV of switch overdrive there.
     - ``mem`` prints ``sw_ov_mv`` at the 52 uA case (167 mV at ss); ``codes`` at ss.
   * - F2
     - serious
     - With a plain input diode the memory drain sits lower than the diode's, so the held output at
       x = +16 uA is 160 to 830 nA short.
     - Input diodes regulated as flipped voltage followers, the cross copies' drains held at the same
       VX by regulated cascodes, the outputs landing on the next cell's regulated input.
     - ``held_output`` at every corner; ``mem`` prints ``gain_err_pct``.
   * - F3
     - serious
     - A comparator copy carrying J + x puts 1.1 to 1.4 V on the comparator legs whatever x is, so every
       digit reads +1; with J removed, small copy devices give 1.8 uA of threshold spread at 3 sigma.
     - Class-AB copy with J removed by a matched replica, large copy devices, a 1.2 uA budget at 3 sigma.
     - ``threshold_high`` and ``threshold_low``, 30 samples at tt, ss and ff, with both memory cells'
       copy paths in the ``cmp`` testbench.
   * - F4
     - serious
     - An MDAC or input-steering change that leaves 0.5 ns before the outgoing sampling switch opens
       moves r1 by 6 to 13 LSB.
     - Break before make in ``kok_clkgen``: switches fall straight from the clock pin, steering changes on
       a clock delayed by 2 ns, the MDAC joins 45 ns later from its own digit latch.
     - ``codes`` at every corner; ``conv`` prints ``steer_margin_ns`` (1.2 ns at ff, 3.2 ns at ss).
   * - F5
     - serious
     - The plan's own CPU budget exceeded the 30-minute aim.
     - Bisection in ``topshift``, agreement inside ``conv``, faults on short benches.
     - CPU times in the README. The clean-clone run took 210 CPU-minutes and 29 minutes on 8 cores.
   * - F6
     - moderate
     - A mid-cycle strobe on the tracking cell spends 2.4 uA of redundancy on a 240 kHz full-scale tone.
     - The comparator decides on the holding cell after the swap.
     - ``codes``; ``sndr`` from the model bench (47.3 to 47.8 dB at tt, ss, ff).
   * - F7
     - moderate
     - Counting only kT/C leaves the J sources and the holding cell's output devices out of the noise.
     - Noise budget of 25 nA rms over every device at the sampling node at 125 C.
     - Memory-cell ``.noise`` in the model bench (``model.noise_na``, 28 to 33 nA a sample, over the
       25 nA budget and listed in ``signoff/pending``; ``sndr`` is met with it).
   * - F8
     - moderate
     - Settling budgets set at ss miss at ff 125 C, where mobility is lowest.
     - Settling budgets at ff 125 C and at ss 1.62 V 125 C.
     - ``held_output`` at ff; ``top_shift`` at 125 C; ``make crossings`` (``doc/crossings.rst``).
   * - F9
     - moderate
     - An input of +2 FS drives a dump with up to 64 uA and pulls the CMFB; recovery was unbudgeted.
     - Dumps are regulated nodes for +/-64 uA; the next conversion must be within 2 LSB.
     - ``overrange`` at tt, ss, ff at +/-24 uA (own row ``over_range``, 1 LSB at each); a +32 uA
       frame followed by x = -14.97 uA read 9 for 8 at ss and ff in a two-frame deck outside the bench.
       The memory cell's local dump still sources only 8 uA (Design notes).
   * - F10
     - minor
     - A.outp wired to B.inp gives a residue gain of -2 (code 170 for 208 at x = 10 uA).
     - Outputs cross polarity into the other cell.
     - ``codes_typical``.
   * - F11
     - minor
     - 20 MOhm lines move full scale by 0.22 to 0.34 % over the supply range.
     - Lines of at least 80 MOhm; a 110 nA budget for the top transition.
     - ``top_shift`` at -40 and 125 C.
   * - F12
     - minor
     - 250 uA per cell did not cover the branches already counted.
     - 300 uA per cell, 1.64 mW in all.
     - ``power``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At x = 4.001 uA the MDAC could load a stale 0 while the comparator later resolves +1 for the
       sequencer, a 64 LSB error.
     - The digit is captured once, in the MDAC's latch, and the sequencer reads that latch. The
       comparator's SR latch is cleared to digit 0 before each strobe.
     - Sequencer testbench (digits from the latch); ``codes``.
   * - R2
     - serious
     - Memory-cell offset is not cancelled (the output comes from the memory device and a cross copy),
       and no bench runs memory mismatch.
     - A fixed-seed DC mismatch deck of ``kok_mem`` whose offset and gain spread feed the model.
     - ``memmatch`` (own rows ``mem_offset`` and ``mem_gain_match``), whose sigmas set the model bench's
       mismatch cases (own rows ``dnl_3sigma``, ``dnl_mc_3sigma`` and the like).
   * - R3
     - serious
     - A start-up bench that only checks that nodes stop moving passes a converter stuck in a dead state.
     - ``startup`` also converts after the ramp and must return the right code.
     - Own row ``startup_converts``.
   * - R4
     - serious
     - The comparator legs get no time to settle when the copy switches cells at the swap, and a
       bisection that approaches slowly hides it.
     - Each cell has its own pair of legs, always connected, and the cell is selected at the
       preamplifier gates, so the legs only settle the hold step. ``cmp`` precedes each decision with a
       residue 10 uA away, from both sides.
     - ``threshold_high``, ``threshold_low``.
   * - R5
     - moderate
     - The dump regulators are feedback loops with no stability check.
     - Every dump loop is included in the regulation margin.
     - ``regulation_phase_margin``, which includes the memory-cell dumps and the MDAC dump.

Review of the first cut
-----------------------

The first cut was read as at a design review and measured with short decks of its own blocks, at single
corners and at the crossings. Cases V1 to V8 came from that reading. A matching budget written from V2 was
worked through a cycle-by-cycle model of the conversion, which added M1 to M4.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - At ff, 1.98 V, 125 C the MDAC full scale was 2.1 % high, because the diode-side cascode sat in
       triode and the diode and output mains saw different Vsd. Codes at 248 read 245.
     - Each main that sets the full scale (diode, NMOS copy, both source units) has its drain held by a
       one-transistor PMOS amplifier of one size, so all of them see one Vsd by construction.
     - ``mdac`` (own row ``mdac_full_scale``) at tt, ss, ff; ``codes`` at tt, ss, ff; crossings.
   * - V2
     - serious
     - Held-output gain error sigma 0.79 % per cell and offset sigma 1.0 uA in a 30-sample run at tt.
       Both cells at 3 sigma give DNL above 1 LSB and missing codes.
     - J mains at 16 times the area (l = 4), memory devices at four times (80/2), one half-size copy device
       at the memory geometry. Offset and gain still miss their rows and are pending with their best
       figures.
     - ``memmatch`` with 30 samples at tt, ss, ff (own rows ``mem_offset`` and ``mem_gain_match``); the
       model's DNL at the 3-sigma cells (own row ``dnl_3sigma``, missed and listed).
   * - V3
     - serious
     - At ss, 1.62 V, 125 C the comparator copy's cascode was in triode, the copy read 11 % low and the
       held output missed by 12 nA. The ``mem`` testbench loaded the copies with a stand-in.
     - Copy cascodes widened to 48/0.5. ``mem`` loads the copies with kok_cmp itself.
     - ``held_output`` at tt, ss, ff with kok_cmp's own legs in ``mem``; ``mem`` at the crossings.
   * - V4
     - serious
     - ``stab`` broke one side of a differential loop whose common mode the CMFB holds, so it read the
       margin at 0.5 dB of loop gain, and a loop with no crossover was dropped silently.
     - Each loop is probed differentially and in common mode, at x = 0 and +/-16 uA and at
       Icm = +/-4 uA, in sample and in hold, with the MDAC dump and the cross-mirror drain amplifiers
       included. A loop without a unity-gain crossing fails the testbench.
     - ``cmfb_phase_margin`` and ``regulation_phase_margin`` at tt, ss, ff; tests of the margin code.
   * - V5
     - serious
     - The 0 V probes and wire capacitors inside kok_mem fail LVS, and extraction merges the probe nets.
     - The product netlist has no probes. ``stab`` moves the gates on each loop net to a probe node in its
       own copy of the simulated netlist, so it runs on an extracted cell too.
     - ``stab``, which now runs on the extracted cell: 63.05 and 49.88 degrees at tt, against 62.7 and 50.0
       on the schematic. The wire capacitors are gone and the drawn cell passes LVS in
       ``signoff/kok_mem.toml``. The planted fault ``mem_cascode_cap_on_drain`` read 4.9 degrees at tt on
       the schematic, but on the extracted cell the wiring of kn (about 200 fF) keeps the loop at 79 degrees
       with the slip, so it is no longer caught and is listed as a miss. The planted fault
       ``mdac_diode_cap_on_drain`` (21.7 degrees at tt) guards the same kind of slip.
   * - V6
     - moderate
     - ``topshift`` placed its inputs at an assumed transition and read codes 3.5 ns before ``valid``, so
       every code was the previous frame's and no frame was found at 125 C.
     - ``topshift`` measures the MDAC full scale at both supplies first, places its inputs 20 and 60 nA
       above the expected transition, and reads each code 20 ns after ``valid`` rises.
     - ``top_shift`` at -40 and 125 C at tt, ss, ff.
   * - V7
     - moderate
     - ``conv`` took 25 to 27 CPU-minutes a corner against 12.
     - ``conv``, ``topshift`` and ``overrange`` run at reltol 1e-3, chosen after the codes and figures of
       both settings were compared. ``conv`` is still over its budget.
     - CPU times and the agreement of codes in the README.
   * - V8
     - moderate
     - The first conversion after reset was wrong (43 for 8) and ``valid`` was asserted for it.
     - Both cells track with their outputs in the dumps while ``rst_n`` is low, so the memory gates leave
       reset charged and the first code is right.
     - ``conv`` judges the first frame after reset; the sequencer testbench's reset case.
   * - M1
     - serious
     - Both cells +1.05 % with thresholds at +5.2 and -5.4 uA give DNL 1.26 LSB, because at +/-FS/3 the
       residue cycles between the thresholds and digit errors add.
     - Gain budget of 0.6 % per cell at 3 sigma, derived with the thresholds anywhere within 1.5 uA.
     - ``mem_gain_match``; the model's DNL with both cells at 3 sigma and the thresholds 1.5 uA off
       (own row ``dnl_3sigma``, missed and listed).
   * - M2
     - serious
     - Cell A +0.86 % and cell B -1.24 % (mismatch plus a common -0.19 %) give DNL 0.79 LSB.
     - Random and systematic gain error in one budget line.
     - ``memmatch`` prints the gain error of each sample against 1, mean included.
   * - M3
     - serious
     - At x = -15 uA a full scale 1.5 % low reads 6 for 8.
     - Converter gain error at most 1.2 % in all, the reference's 20 MOhm share included.
     - ``codes`` at tt, ss, ff; ``mdac_full_scale``.
   * - M4
     - moderate
     - 0.6 % at 3 sigma by area alone needs about 800 um2 memory devices, too slow to settle at 5 MHz.
     - Size for the best DNL yield within settling and power, and report the yield. The calibration
       first named here cannot serve the 8-bit frame (T9).
     - ``memmatch`` reports the gain spread; the model bench prints the DNL of 100 Monte Carlo
       converters and ``make yield`` that of 1,000
       (own rows ``dnl_mc_worst``, ``dnl_mc_3sigma`` and ``mc_missing_codes``).

Third review
------------

The converter as landed, with kok_mem drawn and extracted, was read again as at a design review, and
the plan's later parts were read by a reviewer who had only the requirements and the plan. T5
belongs to the drawn views of every leaf, which are not built yet. T6 to T8 belong to the sleep mode.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The memory devices run at gm/ID 18 to 22 and the lvt PMOS mains of the cross mirror at about 10,
       so a cell's gain sigma is 0.38 % at tt and 0.67 % at ff. 200 model converters at ff put 14 over
       DNL 0.75 LSB.
     - The variance was split by device (``tools/varsplit.py``). At ff the four drain amplifiers of the
       cross mirror dominated, so they went to 16 times the area. The PMOS mains went to l = 3. The NMOS
       memory devices stay at 80/2, because l = 3 and l = 4 missed settling (Design notes, Re-bias for
       matching).
     - ``memmatch`` at tt, ss and ff on the extracted cell (gain sigma 0.31, 0.36 and 0.30 %, both rows
       still missed and listed); ``held_output``, ``stab`` and ``codes`` kept.
   * - T2
     - serious
     - The model's mismatch sigmas were typed in from an earlier run and looked up by process only.
     - The model bench runs its own 40 fixed-seed operating-point samples of kok_mem and of the
       comparator's static path at the corner and temperature it runs at, and fails on a missing or
       garbled sample.
     - The model bench at tt, ss and ff; the planted fault ``mem_device_area`` (memory devices at a
       quarter of their area) fails ``dnl_mc_3sigma``.
   * - T3
     - serious
     - ``startup`` judged node voltages, and a bias pin moves 12.5 mV for 20 % of its current.
     - ``startup`` is a command testbench that inserts 0 V probes by net name into its own copy of the
       netlists and judges the bias lines, both cells' J sources and CMFB parts and the MDAC's units,
       each within 1 % of a final window of two frames that must agree within 0.1 %.
     - ``startup`` at tt, ss and ff.
   * - T4
     - moderate
     - The memory and mirror arrays were common centroid to first order only (QDP1 at the row ends,
       QOP1 in the middle).
     - Roles swap between the mirrored rows, so every device of a matched set has its centroid at the
       array centre and the same second moments.
     - The moments that ``layout/kok_mem.py`` prints and checks (it fails on a centroid off centre or
       unequal second moments); DRC, LVS and ``held_output`` in ``signoff/kok_mem.toml``.
   * - T5
     - moderate
     - kok_mem fills 8.6 % of its area and its channel wiring puts 180 to 260 fF on the compensation
       nodes, which hid the planted compensation slip.
     - A hand floorplan with abutted arrays and short compensation nodes.
     - Open: part of the drawn views of every leaf, not built yet. The slip stays a listed miss.
   * - T6
     - serious
     - In sleep, the cross mirror's cascode gates slew back for 3 to 5 us after wake-up, so the first
       code is wrong at ss while bias currents look settled.
     - The cascode gates are pulled to vss in sleep, the side from which their drain amplifiers
       recharge them at a large current, and every other node is held at a rail. The wake testbench
       starts from sleep at full supply and judges the first code.
     - ``wake`` at tt, ss and ff (rows ``wake_time`` and ``wake_code``): every bias branch within 1 %
       and the cascode gates within 5 mV about 2 us after the wake, and the first code after a wake on
       leaving timed mode and after a timer wake.
   * - T7
     - serious
     - Gating the clock generator also stops the sequencer's timer, and gating after its delay lines
       leaves about 5 uA of MIM switching in sleep.
     - The sequencer gets its own clock buffer and the rest of kok_clkgen is gated at the pin by
       sky130_fd_sc_hd__dlclkp_2.
     - ``sleep`` (rows ``sleep_current`` at tt and ``sleep_current_hot`` at ff, from a transient after a
       conversion) and ``wake``, whose timer wake shows the timer counting through sleep; the planted
       fault ``sleep_pull_missing`` fails ``sleep_current``.
   * - T8
     - serious
     - The sequencer clocked throughout puts timed mode near 35 uW against 20 uW.
     - The frame logic and the upper timer run on kit clock gates, and the timer is a prescaler with a
       256-cycle unit, so nine flops and two gates see every edge.
     - ``flow`` (row ``sequencer_sleep_power``, report_power on a gate-level timed-mode run) and
       ``wake`` (row ``timed_power``); the logic testbench checks the gated clocks' pulses.
   * - T9
     - moderate
     - Line M4 named a gain calibration through the redundant digit, but with eight digit cycles the
       calibrated weights leave the last digit's half-LSB grid (worst DNL 0.51 to 0.57 LSB).
     - The 8-bit converter meets its matching in the analog. Calibration moves to the 10-bit version.
     - The model's mismatch rows at 8 bits; the pending reasons name no calibration.
   * - T10
     - moderate
     - Every transistor bench converts DC inputs, while a full-scale tone samples about 20 ns before the
       switch edge.
     - The datasheet's timing gives the aperture delay, and the model samples its input that delay
       before the switch edge, measured in the model bench's own held-output deck.
     - ``aperture``, sixteen conversions of a 15.5 uA tone on transistors at tt, ss and ff (own row
       ``aperture_code_error``): 11.4, 18.4 and 12.0 ns, every code within 1 LSB at that instant.

Open questions from the first review (not shown as failures): what an asynchronous reset does inside the
clock generator's non-overlap window, and whether the CMFB loop stays closed in hold. The clock generator
deck of the tests asserts and releases reset 2 ns after clock edges at tt, ss and ff, and the sequencer
testbench does the same in its reset case. The CMFB senses the input diodes' gates, which stay connected
in hold, and ``stab`` measures its margin in both phases.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - A cell sampling twice a full-scale residue starved an input diode until the MDAC joined 45 ns
       later, 155 nA off at ff.
     - Holding outputs join with the MDAC, and a faster CMFB.
     - ``mem`` on both cells, row ``held_output_crossings``.
