DNL yield
=========

This file is written by ``tools/yield.py`` (``make yield``) and is not edited by hand. The model
bench was run at each corner, and 1,000 model converters were drawn from its own operating-point
mismatch samples of kok_mem and of the comparator's preamps, with the bench's draw and seed, so the
first 100 are the bench's converters. A converter counts as good when the worst |DNL| of its
noise-free ramp is within 0.75 LSB and it gives every code. The StrongARM latch's own offset is not
in the samples.

Run on 2026-12-23 from revision b32b728, 78 minutes of CPU time and 18 minutes of wall time with 6 Icarus runs at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Good converters
     - Worst |DNL|
     - Mean + 3 sigma
     - Missing a code
     - Cell gain, offset sigma
     - Threshold sigma (hi, lo)
   * - tt
     - 100.0 % (1000 of 1000)
     - 0.66 LSB
     - 0.55 LSB
     - 0
     - 0.357 %, 0.302 uA
     - 0.144, 0.176 uA
   * - ss
     - 99.8 % (998 of 1000)
     - 0.75 LSB
     - 0.63 LSB
     - 0
     - 0.411 %, 0.368 uA
     - 0.169, 0.201 uA
   * - ff
     - 100.0 % (1000 of 1000)
     - 0.63 LSB
     - 0.49 LSB
     - 0
     - 0.302 %, 0.257 uA
     - 0.121, 0.153 uA

The sigmas are those of the bench's samples at the corner (40 a corner). The runs that made this file:

::

   signoff sim signoff/kokiva.toml model --corner tt --out build/yield/tt
   signoff sim signoff/kokiva.toml model --corner ss --out build/yield/ss
   signoff sim signoff/kokiva.toml model --corner ff --out build/yield/ff

.. image:: plot_yield.png
