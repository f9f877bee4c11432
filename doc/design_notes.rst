Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise.

PMOS current sources
--------------------

The kit's pfet_01v8 has a threshold near 1.02 V at tt and 1.15 V at ss, -40 C (gm/ID tables in
``doc/gmid``), so a cascoded PMOS source would need more than the 1.62 V supply at the slow, cold corner.
Every PMOS current source and cascode in the analog blocks is a pfet_01v8_lvt, whose threshold is 0.44 V
at tt and 0.67 V at ss, -40 C.

Memory cell
-----------

Cross-copy drain 22 mV below VX.
  The replica that makes the input cascode's gate ran its cascode at another Vds than the input cascode,
  and the quarter-unit PMOS feeding it was stronger than a quarter (narrow-width effect), so the copy
  gained 0.3 %. A series lvt device now drops the replica cascode to the input cascode's Vds, and the
  replica cascode and amplifier were resized. The copy drain now sits within 3 mV of the input node at
  tt, ss and ff.

PMOS cross mirror 0.7 % high.
  The diode-side cascode was close to triode at l = 0.5 and DIBL differed across the 0.7 V step in Vsd,
  which put -230 nA of common mode on both outputs. Mirror devices and cascodes at w = 96, l = 2 fixed it
  at tt and ss.

Cross mirror at ff 125 C.
  A fixed resistor drop set the PMOS cascode gates. At ff 125 C the lvt PMOS threshold is about 0.15 V,
  so Vsg at 32 uA is only 0.40 V, the cascode sat at 0.12 V of Vsd against 0.24 V of Vdsat, the mirror
  gained about 1 % and the held output was 946 nA off. A cascode gate from a low-density diode that
  tracks Vsg still left 1.7 %. Each main of the cross mirror now has its drain held by a one-transistor
  PMOS amplifier of one size, so all mains see the same Vsd (0.231 to 0.232 V at ff) even where they
  leave saturation. The held error at ff is 52 nA.

Regulating amplifiers at the rail at ss, -40 C.
  The body effect on the mirror cascodes pushed their gates below 0 V at 1.62 V. The cascodes are now
  192/1 devices in their own well, tied to their source.

Comparator copy at l = 2.
  A copy at l = 2 carried 51 % more than half a memory device (the kit's length dependence), which put
  8.7 uA of common mode on the copy pins. The copy is now two l = 1 memory-type devices in series.

Copy common mode from the J replica.
  The 1/8 CMFB sense ratio set the memory current to 33.9 uA against a 31 uA replica, so each copy pin
  carried 2.6 uA of common mode. The copy's J is now removed by a half-size output of the other side's
  cross mirror, which cancels J by construction and saves 32 uA.

Gain error after the cascode bias change.
  Lower unit Vsd and the uncascoded CMFB adjust devices on the input node moved the tt gain error to
  -0.12 %. Longer diode devices and a cascode on the adjust devices bring it to -0.10 %.

CMFB common mode off.
  Sense copies of one 5 um finger did not match the 10 um fingers of the input diode (narrow-width
  effect). The input diode, the memory device and both copies now use 5 um fingers (nf = 8).

Regulated cascode at 17 degrees.
  The cascode loop had no dominant pole. A 0.2 pF MIM capacitor at the amplifier output gives 79 degrees.

Local dump at 33 degrees.
  Both outputs load the dump in sample. The dump's Ib went to 16 uA and its Y node got 1.25 pF, which
  gives 61 degrees.

Input FVF at 44 degrees in hold.
  In hold the Y node loses the memory capacitance, so the loop's dominant pole moves up. The Y capacitor
  went from 0.8 to 1.6 pF, which gives 55 degrees and costs about 5 nA of held error at tt.

Copy cascode that railed.
  The comparator copy's PMOS half first had its drain held by a 0.5 uA PMOS amplifier like the cross
  mirror. In the converter a large residue drives the comparator leg out of the copy's range, the
  amplifier rails, and its gate (a 192/1 cascode) slews back at about 0.3 V/us. The copy then read
  -3.98 uA for a residue of -13.94 uA at the next strobe and the conversion ran out of range. The copy
  only needs about 1 % accuracy, so it now has a plain cascode on the tracking bias vcp.

Offset and gain spread from mismatch.
  The memmatch bench (30 samples at tt) first gave an output offset sigma of 1.02 uA and a gain sigma
  of 0.785 %. J sources of 16 times the area alone left 0.68 uA, because the memory devices and the
  PMOS cross mirror carry all of J and their current error reaches the output as J times that error.
  The bias mains now run at l = 4 with four times the width, the CMFB adjust devices at 16/3 and the
  memory devices at 80/2, four times the area at the same W/L. At tt this gives 0.419 uA and 0.376 %
  (3 sigma 1.26 uA and 1.13 %), so both matching rows still miss. The mean +/- 3 sigma bounds are
  -1.34 to 1.17 uA and -1.22 to 1.03 % at tt, -1.62 to 1.41 uA and -1.47 to 1.18 % at ss, and -1.34
  to 1.19 uA and -1.81 to 1.73 % at ff.

Gain spread against settling.
  The gain sigma halved for four times the memory area (0.785 to 0.376 %), as expected from the
  square root. Meeting 0.6 % at 3 sigma would need about 14 times the first area, near 560 um2 a
  device and over 8 pF on the memory gate, while the first full-scale step at ff, 125 C already
  settles to 13 nA only because the copy was made smaller (it read 66.9 nA with the larger copy, that
  is 280 um2 more gate). We stopped at four times and first planned a gain calibration through the
  redundant digit for the rest. The eight digit cycles of the frame leave no digit for calibrated
  weights, so the 8-bit converter must meet its matching in the analog (Re-bias for matching below).
  Eight times the area was not simulated.

Where the gain and offset spread comes from.
  ``tools/varsplit.py`` splits the cell's variance by device: it puts a gate offset source on each
  transistor of cell A in the memmatch circuit, solves the operating points at x = -16, 0 and +16 uA
  with 1 mV on one device at a time, and weighs each sensitivity with the kit's threshold sigma for that
  device. The kit varies only the threshold, so the sum is what memmatch samples, to first order. At the
  old sizes (memory devices 80/2, PMOS mains 96/2, drain amplifiers 4/1) the split gave a gain sigma of
  0.44 % at tt, 0.52 % at ss and 0.75 % at ff (memmatch, 30 samples: 0.38, 0.44 and 0.67 %). At tt and
  ss the NMOS memory devices took 60 % of the variance (M1P and M1N 20 % each, M3 and M10 5 % each)
  and the four lvt PMOS mains 40 %. At ff, 125 C the four cross-mirror drain amplifiers took 75 %. The
  offset sigma (0.43 uA at tt) came 27 % from M1, 36 % from the PMOS mains, 13 % from M3 and M10 and
  the rest from the J sources and the CMFB adjust devices.

  The ff figure is 1.8 times the tt one because of the drain amplifiers, not the mains' threshold. At
  ff, 125 C the lvt threshold is near 0.15 V, so a main's overdrive (about 0.3 V) is larger than the Vsd
  the amplifier's Vsg leaves it (0.23 V), and the mains work in triode. There a main's current follows
  its Vsd, and a 4/1 amplifier has 5.4 mV of threshold sigma, which moves one main's Vsd against the
  other's. At tt and ss the mains are saturated and the amplifiers barely count.

Variance split with the wrong digit.
  The first split set the digit of the x = -16 uA case to 0 instead of -1, so cell B's p side ran
  starved, cell A's n output sat at 0.39 V instead of VX, and M1P seemed to carry ten times the gain
  sensitivity of M1N. The split now uses memmatch's digits (-1, 0, +1), and the two sides agree.

Re-bias for matching.
  The amplifiers went to 16/4 (16 times the area at the same W/L, so the same Vsg) and their 0.5 uA sinks
  to 2/8. The PMOS mains went to l = 3 at the same width (gm/ID 10 to 8.5 at tt, 12 to 10.5 at ss). The
  NMOS memory devices stay at 80/2. Cell current (288 uA) and the loop margins are
  unchanged (stab at tt, ss, ff on the schematic: 63.6, 67.5, 61.6 degrees for the CMFB and 49.9,
  52.4, 47.9 for the regulation, before the CMFB capacitor change below). The drawn
  cell grew from 97,127 to 115,710 um2, mostly in the mirror array.

  memmatch on the extracted cell (30 samples a corner, clean-clone run of 666882c) now gives a gain
  sigma of 0.31, 0.36 and 0.30 % at tt, ss and ff (0.378, 0.442 and 0.666 % before) and an offset sigma
  of 0.31, 0.38 and 0.25 uA. The mean +/- 3 sigma bounds are -0.85 to 1.00 %, -1.02 to 1.13 % and -0.79
  to 1.01 % for the gain, and -0.85 to 1.02 uA, -1.04 to 1.24 uA and -0.70 to 0.82 uA for the offset.
  The offset row is met at ff only, and the gain row nowhere. With 30 samples these bounds move by
  about 0.1 with any change that renumbers the extracted devices, because each device then takes
  another draw.

  These were tried and not kept, each with ``mem`` on the schematic unless stated:

  * Memory devices at 80/4 (gm/ID 15 at ss, gate 0.73 V at 52 uA): the first frame after the
    operating point read 193 nA at ss and 135 nA at ff, and the x = 16 uA frame 102 nA at ff, where
    Vdsat comes close to VX.
  * Memory devices at 80/3: the first frame read 65.5 nA at ff and x = 16 uA 38.5 nA.
  * PMOS mains at 48/4 (today's area): held output 42 nA at ss, but the comparator copy read 14.6 %
    high at ff and the ff threshold mean fell from 3.78 to 3.28 uA (cmp, means).
  * PMOS mains at 48/8: 205 nA at ss, the mirror pole too slow.
  * PMOS mains at 96/4: 34 nA at ss on the schematic, but 48 nA at ff on the extracted cell (72 nA with
    the old amplifiers), the mains deeper in triode. Amplifiers at 8/8 for more Vsd read 54.5 nA at ff
    and 51.7 nA at ss.

  * Every source on the ibias line at l = 8 and twice the width, four times the area at the same
    density: the offset sigma fell by about 5 %, but see the start-up entry below.

  The PMOS mains at 96/3 read 28.6 and 27.0 nA at ss and ff on the extracted cell.

Common-mode step frame at the hot ss crossings after the re-bias.
  With the PMOS mains at l = 3 the cross mirror answers the Icm = +4 uA step more slowly, and on the
  extracted cell that frame read 63.7 nA at ss, 1.62 V, 125 C and 62.7 nA at ss, 1.98 V, 125 C
  (``make crossings``), against 55.5 and 54.2 nA before. The J sources at their old size gave the same
  63.3 nA, so they were not the cause. The CMFB capacitor XCCM went from 24 to 22 um, which brings the
  frame to 57.6 and 54.6 nA extracted, and to 43.8 nA at worst on the schematic over all six crossings.
  With the bias sources back at l = 4 (start-up entry below) the extracted crossings read at most
  57.1 nA, but the schematic reads 47.9 nA at ff, 1.62 V, 125 C (the first frame after the operating
  point) and 45.4 nA at ss, 1.62 V, 125 C, so the 25 % kept for extraction is missed again and listed. The CMFB margin falls from 63.7 to 61.3 degrees at tt
  and from 61.7 to 59.1 degrees at ff (stab on the extracted cell). 20 um read 50.6 nA but took the
  margin at tt to 58.8 degrees, under the plan's 60.

First code after start-up at ss with the long bias sources.
  With every ibias source at l = 8 and four times the area, each cell's ibias node carried about
  28 pF of gate, which its 8 uA line slews at about 0.3 V/us. At ss, -40 C the CMFB parts of cell B
  settled 3.2 us after the supply ramp and the first code after reset read 159 for 168 (startup,
  clean-clone run of de21cc2), where the row allows 2 LSB. The sources went back to l = 4 at their
  first area (about 7 pF on ibias). In the clean-clone run of 666882c every current settles 0.8 us
  after the ramp and the first codes are within 1 LSB at tt, ss and ff.

What is left of the gain spread.
  After the re-bias the split gives 0.39 %, 0.45 % and 0.34 % at tt, ss and ff, and the NMOS devices
  carry 75 to 80 % of the gain variance (M1P and M1N 23 to 26 % each). At a fixed time constant and
  current the mirror error of a device falls only with the square root of gm/ID, and the memory gate
  may not rise above about 0.74 V at ss, 1.62 V, -40 C with an NMOS switch, so lengthening the devices
  costs settling we do not have (the l = 3 and l = 4 attempts above). A complementary switch would free
  the gate for gm/ID near 6 at the same time constant, which the split puts at about 0.27 % at tt.
  Half as much current again in J on top of that gives about 0.22 %, so the PMOS mains would need more
  area as well to reach 0.2 %. None of this was built here, and mem_gain_match stays in the pending list.

Common-mode step at the start of each sample.
  The cell sees the mirror's common mode only while it samples, so in the Icm = +4 uA case every
  sample starts with a 4 uA common-mode step. The two diodes (48 and 16 uA at x = 16 uA) answer it at
  different speeds while the CMFB settles, which leaves a differential error. With the larger memory
  devices this frame read 75 nA at tt. The memory MIM capacitors went (the gates now hold about 2 pF),
  the Y capacitors went from 28 to 22 um, and the CMFB capacitor from 30 to 24 um, which moves the
  CMFB crossover from 2.6 to 3.4 MHz at 64 degrees (own AC deck at tt, not the stab bench). The held
  error is now 31.5 nA at tt, 34.6 nA at ss and 20.0 nA at ff, and 24.1, 38.9 and 50.3 nA at ff 1.62 V
  125 C, ss 1.98 V -40 C and ss 1.98 V 125 C (72 to 77 nA before). At ss, 1.62 V, 125 C it is 50.5 nA,
  so the 45 nA kept for extraction is not reached at two crossings.

  The Icm = +4 uA frame gives 50.5 nA there against 27.0 nA for the same x = 16 uA without common
  mode, and a faster CMFB helps that frame but not the full-scale frames. With the CMFB capacitor at
  22, 21, 20 and 17 um (24 now) the worst frame of mem at ss, 1.62 V, 125 C read 44.8, 41.1, 40.7 and 62.9
  nA, while the x = -16 uA frame rose from 19.9 to 29.5, 32.8, 40.7 and 62.9 nA.
  At 21 um the ss, 1.98 V, 125 C crossing read 39.0 nA, but the CMFB margin fell from 62.7 to 58.4
  degrees at tt and from 60.0 to 55.7 degrees at ff (stab), below the 60 degrees planned at tt. The
  capacitor stays at 24 um, and the margin for extraction is still missing at the two hot ss crossings.

Copy ratio across corners.
  With l = 2 memory devices the two-device series copy read 1.2 % high at tt and 12 % high at ff,
  125 C. The copy is now one device with half the memory device's fingers at its length, exact by
  construction, and it takes 280 um2 off the memory gate. The PMOS half still reads about 9 % high at
  ff, 125 C, because its main sits at another Vsd than the mirror diode there. A copy cascode on the
  diode cascode's gate (gdp) brought the copy within 0.4 % at ff, but the first full-scale step then
  read 428 nA off, because the copy cascode entering triode kicked the 0.5 uA amplifier's node. That
  change was taken back.

Copy cascode out of saturation at low supply.
  At ss, 1.62 V, 125 C the copy cascode (12/0.5 at 16 uA) sat at 54 mV of Vsd against 414 mV of
  Vdsat and the copy read 11.8 % low. It is now 48/0.5, a quarter of the unit cascode density, which
  lowers its Vsg and gives the main more room. The copy gain error over the full +/-16 uA there is now
  -9.0 %, because the leg top at full scale is still above what two PMOS devices leave at 1.62 V. The
  thresholds at this crossing were not simulated (cmp runs at tt, ss and ff only).

Sampling cell starved by the uncorrected residue.
  The mem bench measured only cell A holding its sample of the pins. In the converter the sampling cell
  of cycles 1 to 7 took twice the holding cell's residue from the swap on, while the MDAC's -d FS came
  only when its window opened, 42 ns after the swap at ff and 57 ns at ss, 1.62 V, 125 C. Near full
  scale one input diode then ran with almost no current, the CMFB output va moved by about 50 mV and
  the input loops left regulation. With mem extended so that B holds A's twice-residue and the stand-in
  arrives 50 ns after the swap, B's hold of +32 uA read 154.5 nA at ff, 81.6 nA at tt and 79.5 nA at ss,
  1.62 V, 125 C on the extracted cell. The clock generator now keeps a holding cell's outputs in its own
  dump until the MDAC window opens, and moves them onto the sampling cell within 0.12 ns of the MDAC
  (clock generator's timing deck at tt, ss, ff and ss, 1.62 V, 125 C). The sampling cell then sees
  nothing until the corrected residue, at most 16 uA a side. The dump takes only the difference of
  the two outputs, which is near zero.

Late residue step and the CMFB.
  With the steering moved, B's hold of +32 uA still read 80 nA at ff (stand-in at 50 ns). The step
  moves the two input diodes' gates by different amounts (48 and 16 uA), so their common mode shifts and
  the CMFB takes a kick. The va node carried three 16/3 PMOS gates (1.2 pF) on an 8 uA diode, a pole
  close to the CMFB crossover, and the kick was still decaying when the switch opened. The two memory
  gates then drifted at different rates and the held currents differed by C dV/dt. The error grew with
  the stand-in's delay (39, 62, 80 and 84 nA at 20, 35, 50 and 65 ns), and the drawn wiring on the
  memory gates and on yp and yn (0.25 and 0.55 pF a node) made it 2.5 times the schematic's.

  XCD, XCAP and XCAN are now 12/2.25, which puts the va pole well above the crossover, and the MIMs on
  yp, yn and cm are their design values less the drawn wiring (XCYP and XCYN 14 um, XCCM 19 um). The
  MIMs on kp, kn and the cascode gates went to 7 and 4 um, which took another 9 nA off the worst
  crossing. mem with the stand-in at 60 ns, later than the MDAC window at every corner, reads at most
  44.8 nA (ff, 1.62 V, 125 C) over tt, ss, ff and their twelve crossings of 1.62 and 1.98 V with -40
  and 125 C on the redrawn and extracted cell (``signoff sim signoff/kokiva.toml mem``, one run each,
  2026-12-24). The schematic reads at most 39.7 nA over the same fifteen runs (ss, 1.98 V, 125 C), so
  25 % of the limit is left for extraction at every one of them. The CMFB margin rose to 65.6, 69.5
  and 63.7 degrees at tt, ss and ff (stab). On the old extraction with only the new sizes patched in,
  so that every device kept its mismatch draw, memmatch at ff gave an offset sigma of 0.285 uA
  against 0.28 uA and the same gain sigma (0.224 %). The redrawn cell's devices are numbered anew and
  draw other values, which moved the gain sigma at ff to 0.296 % (pending list, mem_gain_match).

  These were tried on the extracted cell at ff and not kept:

  * Drain amplifiers of the cross mirror at four times their current and W/L: 88 nA against 80 nA.
  * Ib of the input FVF at 24 uA in place of the fixed part of J: the gain error grew to 0.4 %.
  * Sampling switches at twice their width: 43.6 nA, but the held output of the pins rose to 41.6 nA.
  * XCCM at 16 um with the old CMFB devices: 53.5 nA, and the CMFB margin at ff fell to 52.7 degrees.
  * XCD, XCAP and XCAN at 8/1.5: 9 nA at ff with the stand-in at 44 ns, but the offset sigma at ff rose
    from 0.28 to 0.30 uA.

Memory cell layout
------------------

Figures in this section come from the extracted cell (``signoff extract``, C only) in the mem bench.

Held output 686 nA off on the first extraction.
  The gate tracks of the two memory sides had different neighbours in their channel: gp ran beside
  vfw and the switch clock s, gn beside sb. The sampled gate sees about 2.1 pF, and with gm near
  0.58 mS at 32 uA every 1 fF of clock coupling that differs between gp and gn gives about 0.5 uA of
  offset. gp and gn now run between vss shields at the bottom of every channel they use, across the
  whole row, with s and sb below them, also across the row, so every stub crosses both gates alike.
  The clock couplings now agree within 0.002 fF.

Gain error of +0.54 % from the switch dummy.
  With the offset gone the held error was linear in x. The dummy's drain stub put gp on both sides
  of its sb gate stub, so sb coupled 0.42 fF more to each gate than s did. That common-mode kick of
  about 0.33 mV meets legs at 16 and 48 uA, whose gm differ about in proportion to their current
  (gm/ID 18), and leaves 0.6 % of gain. The dummies now take their drain stripe down to the source
  strap and have no drain stub, which leaves 0.07 fF more on sb than on s, and the frames after the
  first are within 25 nA at tt.

Bias nets kicked by a differential step.
  Channel tracks were in the order the pins came, so vfvf ran beside yp (14.9 fF) but not beside yn
  (5.4 fF), and the cross-mirror nets differed by up to 60 fF between the sides. In every channel the
  nets of one side now sit mirrored against their partners about a vss shield, and the vertical
  spines carry a vss shield between any two, so common nets couple to both sides alike. The largest
  remaining differences are on the J source drains (up to 13 fF, nearly static nodes).

First frame after start-up.
  The mem bench started from an operating point with both cells in hold, so their memory gates were
  floating and the cross-mirror amplifiers were not at their working values (gdp at 0 V, gop at
  1.39 V against 0.82 and 0.84 V). The extracted devices without their wiring recover in about 0.75 us.
  The wiring puts 180 to 260 fF on the compensation nodes (kp, gdp, gop and their partners), and with
  it the cell had not recovered when the first measured frame (x = -16 uA) was held. That frame read
  127.8, 61.4 and 242.0 nA off at tt, ss and ff, while every later frame was within 26 nA. In the
  converter both cells track during reset, so the bench now does the same. A's sampling switch is on
  from the operating point and B's for the first 190 ns. With that start the extracted cell reads
  25.2, 26.0 and 31.8 nA at tt, ss and ff (`signoff sim signoff/kok_mem.toml mem`, one run a corner).
  Narrower spines set further apart had taken 5 to 7 % off the compensation nodes but widened the cell
  from 250 to 342 um, so they were not kept.

Extracted cell four times slower.
  Magic writes every finger as its own transistor, so the extracted cell had 405 transistors and
  about 1,200 coupling capacitors against 83 transistors in the schematic. One stab run at tt on that
  netlist took 22 min on an idle machine against about 4 min on the schematic, with the same margins
  (63.05 and 50.03 degrees). ``make pex`` now merges the fingers that share model, length, gate, bulk
  and both diffusion nets into one multi-finger transistor with the summed width, areas and
  perimeters (``tools/merge_fingers.py``), which gives 85 transistors and keeps every capacitor. The
  sign-off takes this netlist through its ``extracted`` key, after matching it to the schematic. On it
  held_output read 127.0 nA at tt with the old bench start, against 127.8 nA on Magic's own netlist,
  and stab at tt took 1.7 min with margins of 63.05 and 49.88 degrees. Every bench of the converter
  now simulates the extracted cell.

Compensation slip hidden by the wiring.
  The planted fault that moves kn's compensation capacitor to dn gave a regulation margin of 4.9
  degrees on the schematic. Drawn and extracted with the same slip (the layout script takes its nets
  from the netlist), the copy cascode loop read 79.7 degrees at tt, against 80.1 without the slip,
  with its crossover at 23 instead of 15 MHz, because kn's own wiring of about 200 fF becomes the
  dominant pole. The slip is harmless in this layout, so the fault is no longer caught and stays in
  the list as a miss. The same slip on the MDAC's diode-side drain amplifier, whose nodes are not
  drawn yet, reads 21.7 degrees and is planted as well.

Taps.
  With taps only below each row, the 16 um PMOS and NMOS devices were more than 15 um from a tap
  (LU.2, LU.3 in Magic's rules). Every row now has a tap strip above and below it.

Power-down of kok_mem
---------------------

In sleep (pd high, pdb low) the cell's bias line carries no current, and small pull devices put every
bias and signal gate at a rail. PMOS pulls to vdd sit on ibias, which turns off every J source, on the
cross-mirror diodes qp and qn, and on the output mains' drains qop and qon, which turns off the drain
amplifiers XAOP and XAON. NMOS pulls to vss sit on nl, vfvf, yd, cm, kp, kn, on yp and yn, and on the
four cross-mirror cascode gates. The memory gates follow yp and yn through the closed sample switches,
so they get no pull of their own, whose leakage in hold would move the sample. The cascode gates gdp,
gop, gdn and gon are pulled down because their PMOS amplifiers recharge them quickly on waking, while
the 0.5 uA sinks would take microseconds to bring them down from vdd. vcp, va and the VX replica are
left on their diodes, whose devices then have their sources off. The pulls are 0.42 to 1 um wide, hvt
for every PMOS and l = 1 on the precision nodes, so awake they leak a few pA.

The figures below come from one extracted cell with its 8 uA line switched off with pd, its inputs
tied through 5 MOhm to 0.9 V, and its outputs at vdd, as the other cell's pulled-up inputs hold them.
Sleep current is the average over the last 2 us of 5 us of sleep, without the current that the two
5 MOhm terminations take from the input pull-ups (357 nA at tt). Wake time runs from the falling pd
edge until the XJP1 and XCAP branches are within 1 % of their final current and the cascode gates
within 5 mV.

======  ====================  ===========  ===========  ==================
Corner  Sleep current (vdd)   XJP1 wake    XCAP wake    Cascode gate wake
======  ====================  ===========  ===========  ==================
tt      7.0 nA                0.86 us      1.74 us      1.99 us
ss      5.8 nA                0.80 us      1.48 us      1.82 us
ff      291 nA                0.91 us      1.23 us      1.48 us
======  ====================  ===========  ===========  ==================

At ff, 125 C, 77 nA of the sleep current goes out of the copy pins through the off copy cascodes.
Awake, the extracted cell reads a held error of 24.4, 32.3 and 10.5 nA at tt, ss and ff.

Output switches leaking into pulled-down inputs.
  With the cell's input nodes pulled to vss, one schematic cell took 1.35 uA from vdd at ff, 125 C,
  of which 0.49 uA left through each output. The output nodes op and on sit at vdd in sleep, behind
  the off lvt steering switches (40/0.15), whose far side is the other cell's input. inp and inn are
  now pulled up with hvt PMOS devices, which leaves the switches without a drop, and the same cell
  takes 0.30 uA.

Gain error from a pull beside the sample switch.
  The first drawing placed yp's pull-down just left of the sample switch, so its drain stub ran
  0.4 um from the switch's memory-gate stub. That raised the gp to yp coupling from 1.90 to 2.66 fF
  (gn to yn from 2.07 to 2.94 fF). yp moves about 28 mV with the signal when the input leaves, and the
  extra charge on the held gate gave a gain error of -0.096 % against -0.061 %, and 33.8 nA against
  23.6 nA of held error at tt. The pulls of yp and yn now sit beside the CMFB sense copies, the
  switches keep their old neighbours, and the cell reads -0.066 % and 24.4 nA.

Mismatch samples drawn anew with the pulls.
  memmatch at tt read an offset of -0.99 to 1.09 uA and a gain error of -0.88 to 0.73 % with the
  pulls, against -0.85 to 1.02 uA and -0.85 to 1.00 % without them, while the nominal cell gave the
  same -0.0259 % and 2.4 nA on both netlists. The pulls are off awake, so their own draws do nothing,
  but every sample now draws other values for the old devices. Seeds 101 to 130 moved the old cell by
  as much (-1.19 to 1.11 uA and -1.10 to 0.88 %) as the pulls did, and over the 60 samples both
  netlists have an offset sigma of 0.35 uA and a gain sigma of 0.32 to 0.33 %.

Comparator pair
---------------

Offset that followed the previous digit.
  The StrongARM outputs drove the SR latch gates directly, whose input capacitance depends on the held
  state. That gave 10 to 14 mV (0.2 to 0.6 uA) of offset. Matched inverters between the latch and the SR
  latch bring it under 0.2 mV.

Voff starved by the copies.
  The copies' common-mode current (about 10 uA over four pins) starved the 8 uA feed of the Voff diode,
  Voff fell to 0.41 V and every digit read +1 or -1. The feed is now 16 uA and the diode is wider. The
  memory cell must keep each copy pin's common-mode current within 1.5 uA.

Voff starved again in the converter.
  With 16 uA of feed, a copy whose PMOS half leaves saturation at a large residue pulled Voff from
  0.97 V to 0.27 V during cycle 0, and the legs of both cells went with it. The feed is now 64 uA and
  the Voff diode four times wider, so Voff stays above 0.74 V through the same transient.

Preamplifier gain at the threshold.
  Plain pairs are fully steered by the 0.2 V that the threshold puts on the reference pair, so they lose
  gain exactly where the decision is made. Split-tail pairs with 145 kOhm degeneration stay linear there.

Thresholds spread by the copy path.
  With 30 samples at tt the thresholds spread to 2.45..5.62 uA and -5.78..-2.49 uA (mean +/- 3 sigma),
  of which the comparator itself was 0.11 uA sigma. The copy carries half of J from each side, so the
  J sources' mismatch and the series copy devices set the spread. After the memory cell's matching
  changes (larger J mains, a half-size copy at the memory geometry) the same run gives 3.14..4.96 uA
  and -4.68..-3.38 uA at tt. At ff, 125 C (20 samples) they are 2.94..4.45 uA and -4.23..-3.09 uA,
  pulled inward by the copy's PMOS half, which reads about 9 % high there. The 30-sample run at ss had
  not finished when this was written (19 samples gave 3.21..5.03 uA and -4.87..-3.37 uA).

MDAC and bias tree
------------------

Full scale 1.2 % high at ff 125 C.
  The diode-side cascode of the MDAC's PMOS mirror sat at 76 mV of Vsd against 239 mV of Vdsat, because
  the lvt threshold near 0.15 V leaves less than a cascode Vdsat between the diode's gate and the main's
  drain. The diode main then ran at 0.36 V of Vsd against 0.44 V for the outputs, and the full scale
  was 16.33 uA against twice the 8.07 uA reference (+1.22 %, mdac bench). Each main that sets the full
  scale (diode, NMOS copy, both source units) now has its drain held by a PMOS amplifier of one size at
  0.6 uA, so all of them see one Vsd (0.289 V at ff 125 C, 0.727 V at ss -40 C). The error is now
  -0.03 to -0.09 % at tt, ss, ff and the three crossings, and conv at ff reads 247 for 248 and 9 for 8
  (1 LSB, was 3).

VX replica cascode in triode.
  The replica's PMOS cascode had 47 mV of Vsd against 157 mV of Vdsat at ss -40 C, because vfvf sat a
  regular NMOS Vgs above VX. The follower and its replica are now lvt devices of the same size, which
  lowers vfvf by about 0.13 V and leaves the cascode at least 27 mV of margin at every corner and
  crossing.

Top transition read from the wrong frames.
  topshift placed its inputs around a fixed 15.844 uA and read each code 3.5 ns before valid rose, so
  it printed the previous frame's code, and at ff the full-scale error moved the transition out of
  reach. The bench now measures the MDAC full scale at 1.62 V and 1.98 V with the mdac deck first, and
  reads codes 20 ns after valid rises. Its first run put the inputs 30 nA either side of the expected
  transition, but a frame only shows the transition while d7 = +1, which needs x no more than 31 nA
  below it, and the cells put the transition 40 nA above the full-scale estimate at tt. Only one frame
  at each supply counted (shift 39.9 nA at tt, -40 C), so both inputs now sit 20 and 60 nA above it.
  At tt every frame then counts at both temperatures, codes 254 and 255 fall on the side that the
  residue gives, and the shift is 41.7 nA at -40 C and 39.8 nA at 125 C (ff: 40.2 and 35.7 nA).

Power-down of the bias tree, comparator and MDAC
------------------------------------------------

In sleep pd is high and pdb low, and small pull devices start the shutdown at the gates that feed each
block's bias: the NMOS gates go to vss and the PMOS gates to vdd, and every other bias node follows
through its own diode, resistor or amplifier. The line outputs of kok_bias get no pull, because each
consumer holds its own line pin.

+----------+--------------+-----------+-----------------------------------------------------+
| Block    | Node         | Pulled to | What follows                                        |
+==========+==============+===========+=====================================================+
| kok_bias | iref         | vss       | every NMOS mirror off; a host that keeps iref on    |
|          |              |           | is held at 31 to 41 mV                              |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_bias | pcopy        | vdd       | PMOS copy off                                       |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_bias | vcn          | vss       | every line cascode off                              |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_cmp  | vpb          | vdd       | every PMOS source off, ibias follows through xrcasp |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_cmp  | vnb          | vss       | tails and xnr0 off, vnc follows through xrcasn      |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_cmp  | voff         | vss       | legs and reference resistors at vss                 |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_mdac | ibias        | vdd       | every PMOS main off                                 |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_mdac | yd           | vdd       | XM1D fully on, the steered inputs see vss           |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_mdac | k1, ks1, ks2 | vss       | XA1, XAS1, XAS2 fully on, g1, gs1, gs2 at vdd       |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_mdac | nl, vcn, n1  | vss       | amplifier loads, NMOS cascodes and sink mains off   |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_mdac | vfvf         | vss       | XMCD off, yd's pull-up cannot flow into XM1D        |
+----------+--------------+-----------+-----------------------------------------------------+
| kok_mdac | gd           | vss       | XMPDC passes ibias to kd, XAD off                   |
+----------+--------------+-----------+-----------------------------------------------------+

The StrongARM latches rest in precharge (strobe low), and the hold and digit latches are static and
keep their state. vcp stays on its diode XMPW, near vdd - 0.22 V at tt, because every
device that it drives has its source off. The pull-downs are nfet_01v8 and the pull-ups
pfet_01v8_hvt, 0.42 or 1 um wide, with l = 2 on the nodes whose leakage moves a full scale while awake
(k1, ks1, ks2, n1).

The figures below come from a sleep transient on the schematics of the four leaves and the clock
generator, with the clock running at the pin, iref stopped with pd, and the inputs at Icm = +4 uA and
x = 16 uA through 5 MOhm to 0.9 V. kok_mem had no pulls yet in this run, so its share is left out.
Sleep current is the vdd current averaged from 3 to 5 us after pd rose. Wake time is the last time
after pd fell (iref restored with it) at which a current was more than 1 % from its final value, or a
cascode gate more than 5 mV.

+----------------------------+-----------------+-----------------+----------------+
| Figure                     | tt              | ss              | ff             |
+============================+=================+=================+================+
| sleep current, kok_bias    | 0.06 nA         | 0.003 nA        | 69 nA          |
+----------------------------+-----------------+-----------------+----------------+
| sleep current, kok_cmp     | 3.1 nA          | 0.43 nA         | 1.78 uA        |
+----------------------------+-----------------+-----------------+----------------+
| sleep current, kok_mdac    | 2.1 nA          | 0.34 nA         | 1.23 uA        |
+----------------------------+-----------------+-----------------+----------------+
| sleep current, kok_clkgen  | 115 nA          | 93 nA           | 313 nA         |
+----------------------------+-----------------+-----------------+----------------+
| iinp and iinn in sleep     | 5.8 and -0.3 mV | 5.5 and -0.7 mV | 6.8 and 0.1 mV |
+----------------------------+-----------------+-----------------+----------------+
| wake, bias lines           | 0.14 us         | 0.13 us         | 0.14 us        |
+----------------------------+-----------------+-----------------+----------------+
| wake, MDAC sink and source | 0.58 us         | 0.75 us         | 0.59 us        |
+----------------------------+-----------------+-----------------+----------------+
| wake, comparator voff feed | 0.80 us         | 0.75 us         | 0.81 us        |
+----------------------------+-----------------+-----------------+----------------+
| wake, g1, gs1, gs2         | 0.66 us         | 0.86 us         | 0.58 us        |
+----------------------------+-----------------+-----------------+----------------+
| wake, gd                   | 0.41 us         | 0.26 us         | 0.58 us        |
+----------------------------+-----------------+-----------------+----------------+

With the clock held low at the pin the clock generator draws 2.7 nA at tt, so most of its 115 nA is the
pin clock that still drives the sequencer's buffer and the clock gate. At ff most of what the
comparator and the MDAC draw is the leakage of the standard-threshold PMOS (pfet_01v8, l = 0.15) in the
comparator's own logic gates and the MDAC's switch drivers. With those devices as pfet_01v8_hvt the two
blocks drew 0.20 and 0.21 uA at ff. The cmp testbench read the same thresholds at tt, ss and ff with
the comparator's gates changed, but the drivers' make-before-break timing has not been checked with
them, and both stay as they are.

In sleep the only gate nodes of these blocks between 0.2 V and vdd - 0.2 V are vcp, whose devices all
have their sources off, and xr (0.27 V at ss), the gate of the replica diode XMRA, which carries only
leakage. The other nodes in that range are sources and drains between off devices: the StrongARM tails
(1.35 V at tt), the drains kj1, kj2 and kr under the vcp cascodes (1.56 V) and the stacked inner nodes
of the latches.

Cascodes leaking with the mains' drains at vdd.
  The first pulls held k1, ks1 and ks2 at vdd, so the wide l = 1 cascodes XMP1C, XMPS1C and XMPS2C had
  the whole supply across them, and at ff 125 C each leaked 152 nA into n1 or the dump. With the mains'
  drains pulled to vss the drop sits across the l = 2 mains instead, which leak about 29 nA each, and
  the MDAC's sleep current at ff fell from 1.69 to 1.23 uA. The amplifiers XA1, XAS1 and XAS2 are then
  fully on and hold the cascode gates at vdd, so those gates need no pull of their own. The cascode
  gates take 0.13 us longer to settle on waking (0.66 us at tt, was 0.53).

Comparator thresholds moved by the new devices.
  The comparator's three pulls first sat ahead of the preamplifiers in kok_cmp, which moved every
  mismatch draw of the preamplifiers and latches to another device: 30 samples at tt gave 3.24..4.78
  and -4.88..-3.18 uA (mean +/- 3 sigma) against 3.20..4.90 and -4.67..-3.41 uA before, with the same
  means. Placed at the end of the subcircuit they leave every sample exactly as it was. The pulls of
  kok_bias and kok_mdac also sit at the end of their subcircuits, but decks that instance kok_bias
  ahead of a sampled cell still draw new samples for it.

Clock generator and sequencer
-----------------------------

Clock counted twice.
  An adc_bridge with an undefined band (0.4 to 0.6 of vdd) turned each clock edge into 1, X, 0, which
  Icarus counts as two falling edges, so the frame counter skipped cycles. The bridges into the
  sequencer now switch at one threshold, half of vdd.

Valid after reset.
  The counter leaves reset in cycle 9, so the first pass gave a valid pulse for a frame that never ran.
  A flag set in cycle 0 now gates the code register.

Delay lines slowed the break edge.
  The RC lines loaded the shared clock buffer, so s fell 2.7 ns after clk and the non-overlap grew to
  8.6 ns at ss. The blank gate is now driven from the clock pin and each delay line has its own buffer.

Clear and strobe overlapped at ff.
  One inverter after a 48 ns RC slope leaves an edge of several ns, and the and2 and and3 gates switched
  at different points on it, so the strobe started 40 ps before the clear ended. Two more inverters
  sharpen the edge and a delay cell sits in the strobe path.

Flow figures not read.
  The first flow script printed its figures as flow.setup_slack_ns and so on, and signoff found no
  value for the flow rows, because a command testbench prints bare names and signoff adds the
  bench's own. The script now prints setup_slack_ns, hold_slack_ns, violations and power_uw.

Timed mode
----------

In timed mode (sleep = 1) the sequencer rests at the end of its frame, where every request is zero,
with pd high and ref_en low. A timer counts (interval + 1) x 256 cycles from the last wake, or from the
entry into timed mode, and then lowers pd. The requests stay zero for a wake wait of WAKE_CYCLES cycles
(25, that is 5 us at 5 MHz), and then one frame runs exactly as in continuous mode. pd rises at the
falling edge that registers the code, together with valid, so the analog part is powered for 35 cycles
(7 us) a wake. The frame logic's clock runs one more edge to end the valid pulse and then stops.

=======================================  ===================================
Event                                    Falling edge, counted from the wake
=======================================  ===================================
pd falls, interval read into the timer   0
in_sel, cycle 0 of the frame             25
code and valid, pd rises                 35
valid falls, frame clock stops           36
next wake                                (interval + 1) x 256
=======================================  ===================================

sleep passes a two-flop synchroniser, so the sequencer sees a change two or three edges after the pin
moves, and it judges sleep only at the end of a frame. When sleep rises during continuous frames, the
frame in progress gives its code and the converter sleeps from that edge, which is the entry that
starts the timer. When sleep falls while the converter sleeps, it wakes at once, so the first code
comes one wake wait and one frame later, and continuous frames follow. When sleep falls during a wake
wait or a timed frame, that frame is followed by continuous frames with no extra wait. A change within
the last two cycles of a frame takes effect one frame later. The timer restarts at every wake, whatever
woke the converter, and keeps counting through a timed frame after which sleep is still high.

While rst_n is low, pd is the sleep pin itself. The analog part therefore stays powered through a reset
with sleep = 0 and stays down through one with sleep = 1, and pd is never unknown while the synchroniser
fills. The power state and the timer are loaded while reset is held, so after a release with sleep = 1
the converter sleeps one full period before its first wake. A reset leaves the wake wait done, so with
sleep = 0 the first frame starts where it always did. A host that lowers sleep less than 5 us before it
releases reset gets a first frame from a converter that may not have settled, and a change of sleep in
the two cycles before the release is seen only after it.

interval has no synchroniser. It is read at every wake edge, at the entry and while reset is held, so a
new value is used from the next wake on. The host should change it while ref_en is high after a wake,
when the next read is at least 256 cycles away, because a change in the cycle of a read can load a mix
of the old and new values for one period.

The timer counts the sequencer's own clock, which comes from the clock pin through its own buffer
(kok_clkgen gates only its own clock). If the host stops clk in timed mode, the timer stops and the
converter never wakes. This is documented behaviour and the benches do not test it.

The frame logic and the upper timer each run on a clock gated by a kit sky130_fd_sc_hd__dlclkp_1. Its
latch is transparent while clk is low and every flop switches at the falling edge, so an enable that
changes just after a falling edge is settled before the rising edge and gates the next falling edge as
a whole pulse. The logic testbench checks that every gated pulse rises with clk and falls with it half
a period later, and that no enable changes while clk is high. For Icarus the cell has a behavioural
model at the end of ``rtl/kokiva_seq.sv``, which the ORFS slang front end leaves out because it
defines SYNTHESIS. STA carries clk through both gates and checks each enable against the rising edge,
so the SDC declares no generated clock.

============  ==========================================================  ===========================
Clock         Flops                                                       Runs
============  ==========================================================  ===========================
clk           reset_sync (2), sleep_sync (2), asleep, prescale_low (4)    every cycle
timer_clock   prescale_high (4), remaining (8)                            every 16 cycles, at loads
frame_clock   frame counter, requests, digit sum, code, wake wait, timed  awake, in reset, two edges
                                                                          in each rest
============  ==========================================================  ===========================

The flow's timed-mode figures come from the routed netlist (6_final.v) run in Icarus with the kit's
functional cell models around the real-number model, interval = 19, whose VCD OpenROAD reads before
report_power. The sleep figure covers 4096 cycles inside one rest and the timed figure two whole
periods. Each is the larger of the two Liberty corners, as for power_uw. The unit delays of the cell
models can add short glitches to the counted transitions, so the figures lean high. The same netlist
also passes the logic and reset testbenches with the kit's models. The model's stimulus testbench
runs its list in timed mode when given +interval=N.

====================================  ===========  ===========
Figure (routed, 5 MHz)                ss, 1.60 V   ff, 1.95 V
====================================  ===========  ===========
asleep, timer running                 2.43 uW      3.65 uW
timed mode, interval = 19             2.50 uW      3.76 uW
continuous, OpenSTA default activity  25.4 uW      37.9 uW
====================================  ===========  ===========

Clock tree over the sleep budget.
  With the stock CTS settings the sequencer drew 16.5 uW asleep at ff (11.1 uW at ss), 80 % of it in
  the clock tree. CTS treated the two clock gates as macros, built their subtree apart from the free
  flops' and balanced the two with delay buffers, all of them clkbuf_16. With clkbuf_2 only, no delay
  buffers and no dummy loads it was 7.28 uW. CTS now builds trees on frame_clock and timer_clock only
  (``-clk_nets``), and the clock pin drives the free flops and the two gates directly, which gave
  4.20 uW with the hold slack unchanged at 0.12 ns.

A clock inverter on every free flop without reset.
  The kit has no falling-edge flop without a reset, so each such flop on the free clock became a
  dfxtp with its own cloned clock inverter, 0.07 uW each at ff. prescale_low now has the asynchronous
  reset, so it maps to dfrtn, and timed moved to the frame clock, which now also runs in reset to load
  it. The sequencer then drew 3.65 uW asleep at ff.

Every code compared with zero input.
  The first logic testbench declared the input of the frame it checked with an initialiser inside its
  monitor block. Icarus runs such an initialiser once, as a static one, so every code was compared with
  x = 0. The variable is now declared at the top of the block and assigned where it is read.

Real-number model
-----------------

The model (``model/kokiva_model.sv``) runs the unchanged sequencer in Icarus, and the model bench
(``python/kokiva/model.py``) fits its parameters at each corner from short decks on the extracted
memory cell and the schematic comparator, MDAC and bias tree. Figures in this section come from the
model, in single ``signoff sim signoff/kokiva.toml model`` runs at tt, ss and ff unless an entry says
otherwise.

Parameter file ignored in Icarus.
  The first model looked its keys up with a ``case`` on a string, which Icarus 13 compiles but cannot
  run: vvp printed operand width errors, set nothing and carried on, so an unknown key did not stop
  the run either. The keys are now compared in an if-else chain, and an unknown key or an unreadable
  line ends the run with ``$fatal``.

Ramp short of code 0 at 3 sigma.
  The code-density ramp first ran 2 LSB past each end. With both cells at 3 sigma of offset (1.25 uA
  on the held output at tt) one case hit code 0 ten times and another never, so the histogram could
  not be read. At 12 LSB past each end the planted cross-mirror fault (held-output gain -3.0 %,
  offset 1.36 uA) still never reached codes 0 to 6, because a cell gain below one shrinks the range
  that the residues can reach. The ramp now runs 4.5 uA past each end at 32 conversions an LSB, 10496
  conversions in about 1 CPU-s, and the faulted cell reaches code 0 below -18.4 uA.

Noise of the second cell read through the first.
  The first noise deck had both cells sampling and referred B's gate noise to the input, then took
  A's share out of it. This left 4.8 nA at tt, because A's gate noise is wider than B's tracking
  bandwidth and does not reach B's gates at a gain of two. In ``benches/model_noise.sp`` A now holds,
  with its gates tied through 1 Ohm to sources at their sampled voltages, while B samples. B's gate
  noise then holds kT/C, the J sources and A's output devices, and is referred to B's own input
  (33.0 nA at tt, against 22.4 nA for A sampling the input).

MDAC full scale leaves the DNL alone.
  A planted MDAC mirror slip was tried first in the model alone. At MDAC full scales of 15.8, 16.1,
  16.2 and 16.4 uA the worst DNL stayed between 0.018 and 0.025 LSB, because every cycle subtracts the
  same full scale, which is the converter's reference, so its error is a gain error of the whole
  transfer. The planted fault of the model bench is therefore in the memory cell's cross mirror,
  whose ratio sets the cell's gain of two.

Odd finger count in the planted fault.
  The planted fault first dropped one finger of XQON1 (15 at w=90), then a pair (14 at w=84). The
  layout script stopped on both (``does not split into 6.0 x 2 units``, then ``more units placed than
  it has``), because the cross-mirror array places each main as eight two-finger units. The fault now
  keeps 16 fingers and narrows them (w=84), which the script draws. With the patch applied in a
  scratch copy and the cell drawn and extracted again, the model bench at tt fitted a held-output gain
  error of -3.03 % and an offset of 1.36 uA, and read a DNL of 1 LSB with 2 missing codes and an SNDR
  of 39.6 dB.

DNL at 3 sigma of mismatch over the bound.
  With both cells at 3 sigma of gain and offset and the thresholds 1.5 uA off, the worst DNL is 1.20,
  1.00 and 2.38 LSB at tt, ss and ff, with 0, 2 and 4 missing codes. The sigmas come from memmatch and
  cmp on the extracted cell (gain 0.38, 0.44 and 0.67 %, offset 0.35, 0.42 and 0.39 uA). The worst
  cases have the two cells' gains off in opposite directions, so every second residue is amplified by
  a gain near 2 (1 - 0.013) and the major transitions move by about 1 % of half the scale. Over 30
  fixed-seed converters the worst DNL is 0.66, 0.60 and 0.69 LSB and mean plus 3 sigma is 0.66, 0.73
  and 0.77 LSB, with no missing code. With the schematic's sigmas (clean-clone run of d3384fa) the
  same cases read 1.23, 1.21 and 2.11 LSB. This is not fixed. It is the same spread as the
  mem_gain_match row, which the re-bias of the memory cell works on (Memory cell, Re-bias for
  matching), since the 8-bit frame has no digit to spare for a gain calibration.

Noise of one sample over its budget.
  The model draws 33.0, 27.9 and 32.1 nA rms for each sample from the other cell at tt, ss and ff
  (22.4, 20.4 and 21.8 nA for A's sample of the input), against the 25 nA that the architecture
  budgets at 125 C. These are estimates from ``.noise`` on B's gates with A holding, integrated from
  10 kHz to 100 GHz, and they include A's output devices. Referred to the converter's input over a
  whole conversion they give 29.4, 26.0 and 28.6 nA, and the model's SNDR is 47.3, 47.8 and 47.5 dB.
  Not fixed.

Converter and benches
---------------------

Model's held-output deck took mem's phases.
  The model bench built its held-output deck from mem's circuit up to the mirror model, so it took
  mem's switch phases as well. When mem went to frames of three cycles (600 ns) its 400 ns cases no
  longer met A's switch edges, the deck found no switch edge and conv failed at every corner in the
  clean-clone run of 46cee7a. The deck now cuts mem at its phases and writes its own, with A's
  outputs joining B with the MDAC stand-in as the clock generator now steers them.

Sequencer image not found in a checkout with capitals.
  In a clone under a folder named with capitals, the clock generator's edge-order test read no edges,
  because Icarus could not open the sequencer's image (``Unable to open input file``). ngspice
  lowercases the d_cosim argument, path included. The test and the command testbenches (conv,
  topshift) now copy the image into their run folder and name it by a relative path, as signoff does
  for the deck testbenches.

First conversion after reset.
  The operating point left the floating memory gates near 0 V (49 mV at tt). When cell A first sampled,
  its gate shared charge with the regulated diode's gate, the diode turned off and the input node rose to
  1.7 V before the loop recovered, so the first code after reset was 43 for 8 at x = -15 uA (tt). Both
  sampling switches are now closed while rst_n is low, with every input and output in its dump, so the
  gates sit at their quiescent 0.65 V when reset is released. The first frame after reset now gives 9,
  as a later frame at that input did (conv at tt), and conv no longer spends a warm-up frame.

conv over its CPU budget.
  conv took 25 to 27 min a corner against 12. ngspice lowers trtol to 1 for the whole circuit once XSPICE
  devices are present, and the deck ran at the global reltol of 1e-4. conv and overrange now set
  reltol 1e-3 in their own control section. At tt, conv gave the same sixteen codes and 1.4392 against
  1.4391 mW in 42 instead of 74 CPU-min, both timed beside other simulations. Raising trtol again (set
  xtrtol=7) halved the time once more but the first code read 33 for 8, and dropping maxstep cut the time
  points by 28 % with no saving in time (two-frame decks at tt), so neither was kept.

Over-range recovery lost with the matched memory cell.
  The conversion after a +24 uA frame read 0 for 8 and after a -24 uA frame 255 for 248, 8 LSB at tt
  and ss and 12 at ff (clean-clone run of make test). A two-frame deck at tt (+24 uA, then x = -14.97
  uA, every inner node saved) traced it to the memory cells, not to the MDAC: its drain amplifiers'
  gates, the bias lines and the MDAC dump were at their normal values before the next sample. The
  over-range residues cut off the n side of both cells, and a cell only tracks while it samples, so
  at the end of the frame both n-side memory gates still sat at 94 mV (0.63 V after a normal frame),
  the cross-copy cascode node kn was railed and the n-side cross mirror gave no current. When A then
  sampled, its 2 pF of memory gate pulled the diode's gate down, the diode turned off and a_n rose to
  1.04 V. A's outputs sat in its local dump, which sources only 8 uA, so with the cross mirror off the
  dump fell to 54 mV and the memory devices ended the sample in triode. Their drains returned to VX in
  hold, and B's own first sample lifted b_n, and with it A's held drain, to 1.15 V, so the floating
  gates ended 13 mV (n) and 8 mV (p) above their values after a normal frame. A then held 59.0 and 20.4 uA against 47.3 and 17.4 uA after a
  normal frame. The first cut hid this behind a 1.3 pF MIM capacitor on each gate of four times
  smaller memory devices, which is likely why it recovered (not simulated again).

  The fix is in the clock generator. A cell whose value no later decision needs now tracks with its
  input and outputs in the dumps: A in cycles 8 and 9 before its sample in cycle 0, B in cycles 9 and
  0 before its sample in cycle 1. A then starts its sample from the quiescent state, and A's held
  currents after the +24 uA frame are 47.30 and 17.40 uA, within 1 nA of those after a normal frame,
  so the next code is 9 as after a normal frame (same deck). B needs both of its cycles, because its
  n-side drain amplifier is still moving at the end of cycle 9. overrange now reads 9 for 8 and 247 for
  248 at tt, ss and ff (1 LSB at each, signoff sim of the overrange bench), the codes that conv gives
  at those inputs without an over-range frame before them. A +32 uA (2 FS) frame followed by x =
  -14.97 uA read 9 for 8 at ss and ff in the two-frame deck.

  The memory cell's local dump still sources only its 8 uA, so it is not yet the +/-64 uA dump that
  the first review's F9 asks for. With the rest cycles its collapse stays inside the over-range frame,
  which reads 0 or 255 anyway, and a dump that sources more would add devices to kok_mem.

MDAC source slower after a pulled output.
  With the drain amplifiers at 0.6 uA, the source current at ff was 78 nA off 50 ns after its output had
  been pulled to 1.5 V for 15 ns (14 nA with the plain cascode). Twice and four times the amplifier
  current gave 32 and 20 nA, and removing the gate capacitors made the loop ring. The amplifiers were
  not the cause. Once the output rose above what the NMOS switch passes, nothing took the source
  current, psrc rose to 1.97 V and the mains' drains (ks1, ks2) to within 10 mV of vdd. On release the
  drains fell by 0.28 V, which kicked the amplifier gates (gs1, gs2) 60 mV below their operating point
  through the cascodes' gate capacitance, and the mains, which sit near the edge of saturation, turned
  the remaining few mV of Vsd into tens of nA while the 0.6 uA loops recovered.

  An lvt diode (w = 4, l = 1) from psrc to the MDAC dump now takes the source current about a threshold
  above VX, so the cascodes keep their Vsd. It carries about 0.1 nA at VX and leaves the full scale
  unchanged within 0.0003 %. The mdac bench now prints the source current 50 ns after a 15 ns pull of
  its output 1.05 V above VX (src_recovery_na): 73.9 and 83.2 nA at ff and at ff 1.62 V before the
  diode, 4.4 and 9.0 nA with it, and 6.7, 8.7 and 7.0 nA at tt, tt 1.62 V and ss. A plain nfet_01v8
  at w = l = 1 first left 24.7 nA at ff 1.62 V, because it needed about 1 V of Vgs for 16 uA there.

MDAC bias that stayed off.
  The MDAC's cascode gate vcp was pulled down by a device mirrored from a branch that vcp itself
  cascodes. After the supply ramp vcp rested at vdd with every cascode off, the MDAC sank nothing and
  every code after start-up was 255 (startup at tt: 9.6 us to settle, 87 LSB off). The pull-down now
  mirrors the diode of an uncascoded copy of the line, so the bias cannot rest off. Start-up then
  settles in 1.4 to 2.2 us and converts within 1 LSB at tt, ss and ff.

Negative nodes at zero supply.
  The startup bench first drove the sense current and the reference from ideal sources that were
  already on at 0 V of supply. They pulled the input nodes to -0.4 V through the substrate diodes, and
  the transient stopped with a timestep failure at 0.34 V of supply in a memory cell's mirror loop. The
  reference, the sense current and the mirror model's return now ramp with the rail, as they do on the
  chip, where they share its supply.

Top transition by bisection.
  A bisection needs a new input after each frame, but Icarus refuses a second run in one ngspice
  process ("This VVP simulation has already run and can not be reused"), so reset and a new transient
  are not possible. The topshift bench instead reads the low comparator's input on cell B before the
  cycle-8 strobe, where r7 + FS/4 = 128 (x - x_transition) while every digit up to d7 is +1, and takes
  the transition from two fixed inputs at each supply. A frame counts only when the high comparator's
  input on cell A shows d7 = +1 and r7 is within 10 uA of the threshold, where the copy is linear.

Loops broken on one side.
  The first stab broke only the p side of the input FVF with 0 V sources inside kok_mem. The CMFB then
  held the common mode, so the margin was read at 0.5 dB of loop gain, and the sources would have
  failed LVS. stab now moves the gates on each loop net to a probe node in its own copy of the netlist
  and injects on both sides, differentially and in common mode. On the first cut's netlist at tt the
  worst regulation margin went from 55.0 to 50.1 degrees (the MDAC dump, measured for the first time)
  and the CMFB margin from 81.8 to 78.8 degrees.

stab at 15 minutes a corner.
  Every ac sweep recomputes the operating point, and this circuit needs gmin stepping from a cold
  start, so the 220 sweeps took 15 minutes at tt. Each case's operating point is now found once and
  written as nodesets into its own deck, after which every sweep converges directly. The run took about
  5 minutes on a loaded machine, with the same margins to 0.01 degree.

Comparator bench at 66 s a sample.
  Each decision's transient started with a plain Newton solve that failed before gmin stepping. cmp now
  skips the plain start (option noopiter), which halves the time with identical records at tt.

Converter benches at four times their CPU budget.
  conv took 49 CPU-min at tt on a loaded machine against its budget of 12. A two-frame copy of the
  deck (5.6 us, with rusage) shows where the time goes. Device evaluation takes 80 % of it and the
  factorization 10 %, over 4577 equations and 829 transistors, of which the standard cells of
  kok_clkgen are 392. Every one of them is evaluated in every Newton step, switching or not. The run
  had 13 200 accepted and 3 800 rejected time points, and 5.9 Newton steps for each accepted one.
  After the first frame 40 % of the points fall within 5 ns after a clock edge, where the cells switch
  and the Newton steps are most. After the rising edge these are the break at 0.5 ns, the register
  clock at 2.5 ns and the make at 4.5 ns, and after the falling edge the sequencer's outputs at 0.5 ns
  and the register clock at 2.5 ns. The other points are held at 1 ns by the maxstep of the tran line.
  The 1.6 us before the first frame hold 25 % of the two-frame deck's points but only 4 % of conv's.
  The reference node sits on the tree's diode, so we expect its 20 MOhm to add no slow time constant,
  and the operating point starts it settled.

  ngspice lowers trtol from 7 to 1 as soon as XSPICE devices are present, so the cells' edges are
  followed in steps of a few ps. Raising it again (set xtrtol=7) ran the two-frame deck 2.7 times
  faster, but its codes read 5 and 15 for 9 and 25, and with xtrtol=2 they read 32 and 22. Bypass
  (option bypass=1) saved 27 % and kept both codes, but it moved the comparator's threshold in the cmp
  deck from 4.03 to 5.06 uA, so it cannot be trusted with the comparator inside a converter either.
  Gear integration was still running at 1.3 times the trapezoidal run's time and was stopped. Without
  the 1 ns maxstep the whole conv deck took 20 % less CPU, but frame 4 read 56 for 57. The topshift
  deck without the maxstep and without its warm-up frame read 223 for 255 in its last frame (16.02 uA
  at 1.98 V), while the same deck with the maxstep read 255. So no option was changed in conv, and
  conv stays over its budget until the clock generator is cheaper to simulate. A move of 1 LSB at an
  input near a code edge is expected, but a move of 32 LSB for a change of step size pointed to a race
  in the swap. It was traced to the MDAC's digit latch instead (next entry).

Digit latch flipped inside a long time step.
  A two-frame copy of conv at tt (x = -14.97 and -12.97 uA, 5.6 us, every clock, comparator and latch
  node saved) reads 9 and 25 with the default step control and with set xtrtol=2, and 154 and 25 with
  xtrtol=7. The 5 and 15 and the 32 and 22 of the entry above came from an earlier netlist, before the
  rest cycles, the MDAC clamp and the extracted memory cell. The first wrong digit is the first digit of
  the first frame (weight 64). The comparator decided it the same way in both runs. dlo fell 26 to 27 ns
  after the rising edge with dhi low, and cell A's copy-leg difference at the strobe was 716 mV in both
  (within 1 mV), against a threshold of 200 mV. No edge of kok_clkgen moved by more than 1 ns between
  the runs, and every request flop captured its input at all 28 register edges, so this is not a race in
  the swap. The digit was lost in the MDAC's digit latches, two sky130_fd_sc_hd__dlxtp_1. Their inputs
  had been low for 19 ns when load fell at 44.8 ns, but with xtrtol=7 a single time step of 1 ns (the
  maxstep) spanned the whole 0.15 ns fall of load, and both latches came out of that step high. The MDAC
  then added the full scale with the wrong sign, the residue left the range and no later digit could
  bring it back.

  We take this as a simulation artefact and not a fault of the circuit. The latch's inner nodes carry
  little more than gate capacitance, about 2 fF, so a full swing moves less charge than ngspice's chgtol
  of 10 fC and the truncation-error control never shortens the step for them. The default run shows the
  same fault where it does no harm. In cycles 1 and 4 the low latch's storage node fell from 1.80 to
  0.19 V in one step of 0.28 ns while its gate and input were static, 1 ns before load opened it and
  rewrote it. With option chgtol=1e-16 the default run has no such flip and reads 9 and 25, but takes
  448 CPU-s against 194 to 237. With chgtol=1e-16 and xtrtol=7 it reads 9 and 25 in 145 CPU-s, with one
  flip left on a closed latch (cycle 8 of the first frame, 25 ns after the edge, harmless). Times are
  user CPU of single-thread runs beside other simulations.

  The whole conv deck at tt with chgtol=1e-16 and xtrtol=7 took 1140 CPU-s against 1431 with the deck's
  own options, but frame 13 read 199 for 200. A copy with the latch nodes saved showed why. In three of
  the 320 latch closes a latch ended opposite to its input (frame 11 cycle 1, frame 12 cycle 9 and frame
  13 cycle 7). The redundancy absorbed the first, the sequencer does not read cycle 9, and the third
  turned a digit of frame 13 into -1. The same copy with the deck's own options (1190 CPU-s, the same
  sixteen codes) had no latch closing against its input, but 20 flips of a closed latch, every one 25 ns
  after a rising edge, where the MDAC window is shut and load rewrites the latch 1 ns later. So conv
  keeps its options. We expect a looser step control to be safe only once the kit cells carry their
  wiring capacitance, which the schematic cells of the kit do not (not tried).

Digit latch flip in topshift at ff, -40 C.
  In the clean-clone run of c183929 the topshift testbench at ff, -40 C read 223 and 239 for 255 in
  its two frames at 1.98 V (the last residue 33 uA out of range), so it found no frame near the top
  transition and failed. It is the latch flip of the entry above, at the corner where the logic is
  fastest. With option chgtol=1e-16 in the deck the same run reads 255 in all four frames and a shift
  of 33.09 nA in 14 min (``signoff sim signoff/kokiva.toml topshift --corner ff --at temp=-40``), so
  topshift now runs at that chgtol. conv, startup and overrange keep their options, because none of
  them runs at ff and -40 C and their codes are right in every run so far.

Over-range recovery at ff on the extracted cell.
  With kok_mem extracted, overrange reads 3 LSB at ff (11 for 8 after a +24 uA frame, 245 for 248
  after a -24 uA frame) and 1 LSB at tt and ss, in the clean-clone run of c183929. The schematic read
  1 LSB at ff. chgtol=1e-16 gives the same codes, so it is the circuit. We expect the wiring on the
  compensation and cross-mirror nodes to slow the cells' recovery from the railed state of the
  over-range frame, as on the first frame after start-up. Not traced yet, listed in the pending list.

Model bench stopped by the planted mirror slip.
  Under the planted fault that narrows XQON1, the model bench at ff stopped with "the ramp does not
  reach both end codes", so the fault check counted no catch. The gain error of -3.8 % and 2.1 uA of
  offset keep the converter from code 0 even 4.5 uA past full scale. The ramp overdrives both ends by
  construction, so the model bench now counts an end code that it never hits as a missing code. Under
  the fault the bench at ff then reads 3 missing codes, a DNL of 1 LSB and 33.9 dB SNDR.

topshift spent a warm-up frame.
  The topshift deck converted a warm-up frame after reset before its two frames at 1.62 V, from before
  the reset fix of the memory gates. Without it the run is 11.6 us instead of 13.6 us. At tt, -40 C
  on the same inputs both runs read codes 254, 255, 254 and 255, and the shift was 36.38 against
  36.52 nA, in 1014 against 1116 CPU-s.

cmp spent half its time on operating points.
  Each of the 24 decisions of a cmp run found its own operating point with gmin stepping (804 Newton
  steps at tt), which was half of the run. The bench is now a command, python/kokiva/cmp.py, that finds
  one operating point at the first decision and runs the same deck with it as nodesets. Every
  decision then converges in 7 Newton steps. In ten samples at tt every decision record was the same
  as before, and a sample took 30 instead of 80 CPU-s.

stab spent most of its time on operating points.
  Every ac sweep of stab finds its operating point again, and with nodesets on the circuit's nodes
  alone this took 38 Newton steps, because the devices' inner nodes (NAME#body and the like) started
  from zero. With nodesets on every node it takes 8. At tt the 150 loop margins and crossovers were
  the same, and the run took 223 instead of 459 CPU-s. The 300 sweeps and the 11 decks' parsing still
  hold it far above 30 s.

Model mismatch typed in from an earlier run.
  The model bench took its cell and threshold sigmas from a table typed in from one memmatch and cmp
  run and looked up by process, so a change of the memory devices or a run at another temperature
  left every mismatch row where it was (design review, T2). The bench now draws 40 fixed-seed
  operating-point samples of the extracted kok_mem and the comparator's preamps at its own corner,
  seeds 1 to 40 as signoff numbers memmatch's samples. Sample k repeats memmatch's sample k within
  the operating point's tolerance (sample 2 at tt: gain error -0.0966 against -0.0965 %, offset
  0.200 against 0.202 uA). The converters draw the cells' gain, offset and thresholds jointly from
  the samples' covariance.

Mismatch samples at 12 s each.
  A sample deck runs nine operating points, and each took 0.9 s with nodesets and 2.5 s where gmin
  stepping was needed, about 12 CPU-s a sample. A DC sweep of the input for the comparator
  thresholds was slower still (2 s a point). With option klu the same deck gives identical printed
  figures in 5.7 s, so the sample decks run KLU. They run no .noise, which KLU breaks.

Start-up judged on pin voltages.
  The startup bench judged the bias pins and regulation nodes within 1 % of their value over the last
  200 ns, 10 us after the ramp. A pin at vdd - Vsg moves 12.5 mV for 20 % of its current, so a line
  still 10 % low passed. startup is now a command bench (python/kokiva/settle.py) that inserts 0 V
  probes by net name into its own copies of the netlists, because LVS keeps probes out of the drawn
  cell: the four bias lines on the tree's side, the J sources and CMFB parts of both cells at their
  cascodes, and the MDAC's sink and source units at their cascodes. Each current is judged within 1 %
  of a final window, the last two frames, whose frame means must agree within 0.1 %.
  A first cut took cycle means from a 5 ns grid, which sampled the MDAC's steering glitches at random
  and put the sink's two frames 0.16 % apart, so the means are now integrals on the simulator's own
  points. The CMFB parts move about 3 % between the cycles of a frame, so each cycle is compared with
  the same cycle of the window. At ff the window's last frame took another digit path (its last
  residue, 3.84 uA, sits near the high comparator's threshold) and moved three cycles by 1.3 %, so a
  cycle counts as settled within the band of either window frame. At tt, ss and ff every current
  settles 0.8 us after the ramp (cell B's CMFB parts in the first frame after reset), and the run
  takes no longer than before (320 against 342 CPU-s at tt, run side by side).

First digit lost after the wake wait at ff.
  The first wake testbench ran at the converter benches' options. At ff its timer wake read 64 for 48
  (x = -9.97 uA), and so did a wake from a reset held asleep with the same input, while continuous
  frames from reset read 48 in every frame (``signoff sim signoff/kokiva.toml wake --corner ff`` and
  copies of its deck, 2026-12-23). A snapshot of every node 0.15 us before the first frame, against the
  same moment before the first frame from reset, differed by at most 0.11 V inside the MDAC's digit
  latch and by a few mV elsewhere, and the sequencer's requests were the same cycle by cycle in Icarus.
  In the frame the MDAC latch kept a zero first digit, the residue left the range, and every later
  digit read -1. It is the latch flip inside a long time step of the entries above, brought on by the
  25 quiet cycles of the wake wait. With option chgtol=1e-16 the same deck reads 48 (10 CPU-min for
  13 us), so the wake testbench runs at that chgtol.

Cascode gates above the supply on waking.
  The wake testbench's timer wake (``signoff sim signoff/kokiva.toml wake``, one run a corner,
  2026-12-23) shows the cross mirror's cascode gates, pulled to vss in sleep, overshoot the supply
  about 0.55 us after pd falls, when the bias line has recharged kok_mem's PMOS bias gate: gop and gon
  peak at 2.19 V at tt (vdd 1.8 V), 1.65 V at ss (1.62 V) and 2.35 V at ff (1.98 V), and the 0.5 uA
  sinks then bring them down to their working value in about 1.5 us. The MDAC's g1, gs1 and gs2, held
  at vdd in sleep, peak at 2.11, 2.05 and 2.20 V. Every branch is within 1 % and every cascode gate
  within 5 mV 1.3 to 1.9 us after the wake, well inside the 5 us wake wait, and the first codes are
  right, but 0.4 V above the rail is more than a 1.8 V gate should see on every wake. The kick comes
  from the drain amplifiers (XAOP and the others), which the mains' drains turn fully on while the
  cascodes are still open. Not fixed yet. The next step is to hold those amplifiers' sources off for
  the first microsecond of the wake, or to clamp the gates at vdd, and to judge the peak in the wake
  testbench.

Last start-up frame off at ff.
  In the clean-clone run of 6a84d2e the startup testbench at ff read 168 168 168 127 for 168, and the
  CMFB parts of both cells moved 3 to 6 % between the two frames of its final window, so it gave no
  settling time and the run ended in SIGNOFF FAIL. tt and ss read 168 in every frame and settled in
  0.8 us. The same deck with option chgtol=1e-16 reads 168 in all four frames at ff and settles in
  0.8 us (``signoff sim signoff/kokiva.toml startup --corner ff``, 13.5 min against 8.7), so we take it
  for the latch flip inside a long time step of the entries above, which the power-down changes moved
  into the last frame at ff. startup now runs at that chgtol.

Sleep current read from a converter asleep since reset.
  The first sleep testbench held the converter asleep from reset. Its iref pin never charged, so the
  planted slip that leaves out the pin's pull-down read 0.12 uA at tt and was not caught, although the
  pin keeps its awake voltage through a real sleep and then draws about 3 uA through XMCOPY. The
  testbench now converts one frame and raises sleep during it, and reads the current 4.4 to 6.4 us after
  the sleep entry: 0.126 uA without the slip and 3.05 uA with it (``signoff sim signoff/kokiva.toml sleep
  --corner tt`` on a patched copy, 2026-12-23).
