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
(sampling switch into the array) and gate (clock gate). Every figure is from the schematic, with the
first drawn core's wire loads lumped from its extraction, from one ``make crossed`` run on commit
05b1bf0. The core has since been redrawn more compactly and the converter benches now simulate its
extraction; ``make crossed`` has not been run again on it, so these figures describe the earlier
core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time, 0 V and vcm (comp)
     - Parasitic plus dummy, slowest bit (dac)
     - τ, droop, device margin (bootstrap)
     - Gate errors
   * - ff_1v08_70c
     - 14.22, 15.07 ns
     - **2.02 units**, 79.6 ns
     - 58.0 ns, 0.355 mV, 0.037 V
     - 0
   * - ss_1v32_0c
     - 12.51, 11.13 ns
     - **1.64 units**, 124.5 ns
     - 60.8 ns, 0.00005 mV, 0.044 V
     - 0
   * - sf_1v20_27c
     - 13.47, 12.64 ns
     - **1.81 units**, 94.8 ns
     - 59.2 ns, 0.0018 mV, 0.037 V
     - 0
   * - fs_1v20_27c
     - 13.83, 13.86 ns
     - **1.81 units**, 106.5 ns
     - 57.0 ns, 0.021 mV, 0.031 V
     - 0
   * - ss_1v08_0c_capbcs
     - **21.38 ns**, 24.03 ns
     - **2.00 units**, 118.3 ns
     - 69.3 ns, 0.0001 mV, 0.020 V
     - 0
   * - ff_1v32_70c_capwcs
     - 10.93, 9.53 ns
     - **1.65 units**, 88.7 ns
     - 57.4 ns, 0.292 mV, 0.058 V
     - 0

Limits: decision time ≤ 20 ns at 0 V and ≤ 150 ns at vcm, parasitic plus dummy 1 ± 0.1 unit, DAC
settling ≤ 300 ns, τ ≤ 100 ns, droop ≤ 0.5 mV, device margin ≥ 0 V, no gate error.

What failed
-----------

The top-plate parasitic misses at every crossed corner, as it does at the locked corners, because the
drawn comparator's input wiring is carried as a wire load (see ``signoff/pending``). The locked
corners read 1.67 units at ss_1v08_0c and 1.98 at ff_1v32_70c (sign-off run of 05b1bf0). Crossing
the MIM corner reverses that order, 2.00 units at ss_1v08_0c_capbcs and 1.65 at ff_1v32_70c_capwcs,
because the parasitic in units follows the unit capacitor more than the transistors, and
ff_1v08_70c reads the highest, 2.02 units. A dummy sized for the locked corners alone would miss
these crossings.

The decision time at ss_1v08_0c_capbcs misses on the schematic estimate (21.38 ns), exactly as at the
locked ss_1v08_0c corner, since the MIM corner does not reach the comparator. The extracted core
decides in 19.89 ns there (signoff/comparator.toml).

No crossing failed where the locked corners pass: switch settling, droop, device voltage, DAC settling,
the clock gate and the comparator at the other crossings all hold, and ff at 1.08 V is the slowest of
the fast crossings at 14.22 ns. These crossings are not rows of the sign-off, because the failures
they show are those of the locked corners.
