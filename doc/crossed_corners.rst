Crossed corners
===============

The three locked corners pair slow transistors with low supply and cold, and fast transistors with
high supply and heat. The crossings that they leave out were run once, outside CI, with ``make
crossed`` (tools/crossed.tcl), which runs each block's shortest bench through ``signoff sim
benches/crossed.toml``. That configuration adds these corners to signoff/katsar.toml:

=====================  =======  ======  ======  =========================
Corner                 Process  Supply  Temp.   Resistor, MIM, HBT corners
=====================  =======  ======  ======  =========================
ff_1v08_70c            ff       1.08 V  70 °C   bcs
ss_1v32_0c             ss       1.32 V  0 °C    wcs
sf_1v20_27c            sf       1.20 V  27 °C   typical
fs_1v20_27c            fs       1.20 V  27 °C   typical
ss_1v08_0c_capbcs      ss       1.08 V  0 °C    wcs, MIM bcs
ff_1v32_70c_capwcs     ff       1.32 V  70 °C   bcs, MIM wcs
=====================  =======  ======  ======  =========================

The benches are comp (comparator), dac (DAC half with the comparator on its top plate), bootstrap
(sampling switch into the array), gate (clock gate) and sampling (both switches on their arrays, a
near-Nyquist tone). In every run the comparator is its drawn compact core, extracted with capacitance
only, and the other blocks are their schematics. Every figure is from one ``make crossed`` run with
``CROSSED_BENCHES="comp dac bootstrap gate sampling"`` on commit 65ed64f, whose circuits are those
of the later commits.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time, 0 V and vcm (comp)
     - Parasitic plus dummy, slowest bit (dac)
     - τ, droop, device margin (bootstrap)
     - Gate errors
     - Sampling SNDR
   * - ff_1v08_70c
     - 11.73, 12.41 ns
     - **1.83 units**, 80.4 ns
     - 58.0 ns, 0.355 mV, 0.037 V
     - 0
     - 72.9 dB
   * - ss_1v32_0c
     - 9.27, 9.14 ns
     - **1.48 units**, 124.5 ns
     - 60.8 ns, 0.00005 mV, 0.044 V
     - 0
     - 117.9 dB
   * - sf_1v20_27c
     - 10.66, 10.31 ns
     - **1.64 units**, 95.4 ns
     - 59.2 ns, 0.0018 mV, 0.037 V
     - 0
     - 107.6 dB
   * - fs_1v20_27c
     - 10.40, 11.33 ns
     - **1.63 units**, 106.9 ns
     - 57.0 ns, 0.021 mV, 0.031 V
     - 0
     - 91.0 dB
   * - ss_1v08_0c_capbcs
     - 13.87, 19.94 ns
     - **1.81 units**, 118.8 ns
     - 69.3 ns, 0.0001 mV, 0.020 V
     - 0
     - 93.9 dB
   * - ff_1v32_70c_capwcs
     - 8.38, 7.81 ns
     - **1.49 units**, 89.4 ns
     - 57.4 ns, 0.292 mV, 0.058 V
     - 0
     - 76.8 dB

Limits: decision time ≤ 20 ns at 0 V and ≤ 150 ns at vcm, parasitic plus dummy 1 ± 0.1 unit, DAC
settling ≤ 300 ns, τ ≤ 100 ns, droop ≤ 0.5 mV, device margin ≥ 0 V, no gate error, sampling SNDR
≥ 70 dB.

What failed
-----------

The top-plate parasitic misses at every crossed corner, as it does at the locked corners, where it
reads 1.63, 1.51 and 1.79 units (see ``signoff/pending``). The parasitic in units follows the unit
capacitor more than the transistors: crossing the MIM corner moves ss_1v08_0c from 1.51 to 1.81 units
and ff_1v32_70c from 1.79 to 1.49. A dummy sized for the locked corners alone would therefore miss
these crossings, and a fix has to hold from 1.48 to 1.83 times the present parasitic.

Nothing else failed. The extracted core decides within 14 ns at 0 V everywhere, and ss at 1.32 V is
faster than tt. The sampling SNDR is lowest with fast transistors at low supply and heat (72.9 dB at
ff_1v08_70c), 2.9 dB inside its row; its cause was not looked into beyond the locked ff corner (see
the design review, D8). These
crossings are not rows of the sign-off, because the only failure they show is that of the locked
corners.
