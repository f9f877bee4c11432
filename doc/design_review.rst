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
     - ``codes``; model SNDR (pending).
   * - F7
     - moderate
     - Counting only kT/C leaves the J sources and the holding cell's output devices out of the noise.
     - Noise budget of 25 nA rms over every device at the sampling node at 125 C.
     - Memory-cell ``.noise`` in the model bench (pending).
   * - F8
     - moderate
     - Settling budgets set at ss miss at ff 125 C, where mobility is lowest.
     - Settling budgets at ff 125 C and at ss 1.62 V 125 C.
     - ``held_output`` at ff; ``top_shift`` at 125 C; crossing runs (pending).
   * - F9
     - moderate
     - An input of +2 FS drives a dump with up to 64 uA and pulls the CMFB; recovery was unbudgeted.
     - Dumps are regulated nodes for +/-64 uA; the next conversion must be within 2 LSB.
     - Over-range case (pending).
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
     - Pending.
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
     - ``regulation_phase_margin`` (memory-cell dumps); the MDAC dump (pending).

Open questions from the first review (not shown as failures): what an asynchronous reset does inside the
clock generator's non-overlap window, and whether the CMFB loop stays closed in hold. The CMFB senses the
input diodes' gates, which stay connected in hold, and ``stab`` measures its margin in both phases.
