Block benches
=============

Three block benches set the budgets before the whole macro was run. They are plain decks with no
locked row, run with ``signoff sim`` (``make sink``, ``make ref``, ``make dac`` with ``CORNER=...``).
Every figure here is from the schematic.

Reference
---------

``signoff sim signoff/screenbias.toml refblock --corner C --at vdd=1.2 --at temp=27``. I_p is the
current that sb_ref sinks from pbias, and Iu is I_p/50.

.. list-table::
   :header-rows: 1

   * - corner (27 C, 1.2 V)
     - I_p (uA)
     - nbias current (uA)
     - I_p settled after 1.08 V on a 1 us ramp (us)
   * - tt
     - 2.450
     - 2.466
     - 0.82
   * - ss_1v08_m20c
     - 2.477
     - 2.151
     - 1.18
   * - ff_1v32_85c
     - 2.435
     - 2.846
     - 0.78

The ratio of I_p over the three corners is 1.017, against 1.12 in the budget and 1.205 from the trim
rows. With MOS and rppd corners crossed the plain current moves by +31% (ss MOS, bcs rppd) and -24%
(ff MOS, wcs rppd), which the range pins bring back to within 0.7%.

Sink
----

``signoff sim signoff/screenbias.toml sinkblock --corner C``, one sink at a 0.45 V column with its
gate from a diode-connected replica at 5 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - Vds - Vdsat of M1 (mV)
     - Gm/I (1/V)
     - Rout (Mohm)
   * - tt
     - 119
     - 7.1
     - 4.4
   * - ss_1v08_m20c
     - 171
     - 8.2
     - 3.7
   * - ff_1v32_85c
     - 55
     - 6.0
     - 4.9

The Rout target of 18 Mohm is not reached (see :doc:`notes/sink_sizing`). The rout row holds with
1.74% at worst against 5%.

DAC
---

``signoff sim signoff/screenbias.toml dacblock --corner C --at vdd=1.2 --at temp=27``, with a plain
2.45 uA sink standing in for sb_ref and the replica sink as the load. Steps are in percent of 5.0 uA,
from code 2^k - 1 to 2^k.

.. list-table::
   :header-rows: 1

   * - corner (27 C, 1.2 V)
     - code 0 (uA)
     - code 63 (uA)
     - steps k = 0 to 5 (%)
   * - tt
     - 3.531
     - 6.618
     - 0.980, 0.980, 0.980, 0.979, 0.979, 0.979
   * - ss_1v08_m20c
     - 3.529
     - 6.614
     - 0.980, 0.979, 0.979, 0.978, 0.978, 0.978
   * - ff_1v32_85c
     - 3.533
     - 6.622
     - 0.981, 0.981, 0.981, 0.980, 0.980, 0.980

Under mismatch the steps are held by the trim rows in CI (ten samples at each corner): the largest
step is 1.114% and the smallest 0.899%.
