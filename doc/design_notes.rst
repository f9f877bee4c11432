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
  A fixed resistor drop set the PMOS cascode gates. At ff 125 C the lvt diode's Vsg is only 0.40 to
  0.49 V, so the cascode sat at 0.12 V of Vsd against 0.24 V of Vdsat, the mirror gained about 1 % and
  the held output was 946 nA off. A cascode gate that tracks Vsg over corners is the fix.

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

Preamplifier gain at the threshold.
  Plain pairs are fully steered by the 0.2 V that the threshold puts on the reference pair, so they lose
  gain exactly where the decision is made. Split-tail pairs with 145 kOhm degeneration stay linear there.
