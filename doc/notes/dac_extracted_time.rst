Simulation time of the extracted DAC
====================================

The whole-macro benches slowed down markedly once they simulated the extracted DAC in place of its
schematic. The first drawing, with every dummy unit drawn as three devices, gave the following
CPU times at tt (one core each, ``signoff sim signoff/screenbias.toml``):

.. list-table::
   :header-rows: 1

   * - bench
     - schematic DAC
     - extracted, dummies as three devices
     - extracted, dummies as one device
   * - bank
     - 117 s
     - 195 s
     - 193 s
   * - trim, two samples
     - 70 s
     - 133 s
     - 102 s

Cause
-----

The extraction keeps every device of the drawing. The schematic DAC had 441 devices, with the
reference as three devices of 50 fingers. The drawn DAC has the reference as 50 stacks of three
(150 devices, and the extraction would keep 150 fingers even if they were drawn as three
multi-finger devices), and the first drawing added 201 dummy devices in the ring and the spare
sites. That made 807 devices and 2409 coupling capacitors.

Fix
---

Each dummy is now one PMOS of 2.22/10 um on the unit's outline, its three strips merged into one
active area, which keeps the poly and active edges that the edge units see. The extracted DAC has
673 devices. This brought the trim bench from 133 to 102 s, while the bank bench stayed near 193 s,
because a device whose terminals all sit on a steady vdd costs little in a transient.

To find where the rest goes, the bank deck of that run was rerun by hand with only the DAC's
netlist exchanged:

.. list-table::
   :header-rows: 1

   * - DAC netlist in the bank deck at tt
     - CPU time
   * - schematic, reference as three 50-finger devices
     - 120 s
   * - schematic, reference as 50 stacks, 67 dummies
     - 168 s
   * - extracted, capacitors removed
     - 182 s
   * - extracted
     - 194 s

The 50 reference stacks are most of the difference. They stay, because the extraction would keep
150 finger devices even from three multi-finger devices, and each reference unit must match the
units device for device. The extracted capacitors cost about 6%.

The remaining cost stands: about 1.45 times the schematic figure on the trim bench and 1.6 times
on the bank bench.
