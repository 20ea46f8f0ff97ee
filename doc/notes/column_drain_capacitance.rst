Column drain capacitance above its budget
=========================================

The plan allows 10 fF on each column's drain side inside the core, because the displacement current
at the 5 V/us column slew is then 1% of 5 uA. The drawn core meets its own share easily and misses
the budget as a whole, because the sink's devices alone exceed it.

The device part comes from an AC run of one schematic sink, with the gate held at the replica
voltage and the drain capacitance taken as the imaginary part of the drain admittance over omega at
1 MHz.

.. list-table::
   :header-rows: 1

   * - case
     - 0.45 V column
     - 0.9 V column
   * - sink as drawn, tt
     - 21.9 fF
     - 16.4 fF
   * - sink as drawn, ff_1v32_85c
     - 23.2 fF
     - 16.9 fF
   * - sink as drawn, ss_1v08_m20c
     - 21.3 fF
     - 16.1 fF
   * - M1 alone (16/2 um, gate and source held), tt
     - 11.3 fF
     -
   * - M1 of 8/2 um in the sink, tt
     - 16.6 fF
     -
   * - M1 of 4/2 um in the sink, tt
     - 12.4 fF
     -

The wiring part is 0.97 fF on every column of the extracted core (0.62 fF to vg, 0.23 fF to M1's
source node, 0.12 fF to vss). Two layouts were extracted. The first, with long poly gate straps,
gave 0.94 fF. The second, with short straps on the slot's centre line, gave 0.97 fF, because M1's
gate contact now sits 0.33 um below the end of the drain stripe.

The devices were not resized. Even a 4 um M1 leaves the sink at 12.4 fF, and M1 carries part of the
matching budget and the Vds margin at ff_1v32_85c (54.6 mV against 50 mV), so the drain-side budget
stays unmet with the present sink. The recovery row itself is met on the extracted core at tt
(100.2 ns against 150 ns).
