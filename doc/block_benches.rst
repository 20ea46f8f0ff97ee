Block benches
=============

Three block benches set the budgets before the whole macro was run. They are plain decks with no
locked row, run with ``signoff sim`` (``make sink``, ``make ref``, ``make dac`` with ``CORNER=...``).
The reference also has its loop bench, refloop, which holds the locked row ref_loops_pm.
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
     - 2.466
     - 2.151
     - 1.28
   * - ff_1v32_85c
     - 2.447
     - 2.846
     - 0.73

The ratio of I_p over the three corners is 1.008, against 1.06 in the budget and 1.205 from the trim
rows. Where MOS and rppd corners cross, the current at the nominal setting moves by +31% (ss MOS, bcs
rppd) and -24% (ff MOS, wcs rppd), and the range code brings it back.

Range code
----------

The range code k = 4 r2 + 2 r1 + r0 selects a tap of the Vgs rppd string, and k = 4 is nominal.
The refblock bench prints I_p at every setting (ip_k0_ua to ip_k7_ua) and the largest and smallest
ratio of adjacent settings (ip_step_max, ip_step_min). ``make refrange`` runs it at every MOS
corner against every rppd corner at 27 C and 1.2 V (signoff/crossings/crossings.toml). One range setting lets
the DAC meet the trim rows while I_p lies between about 2.33 and 2.59 uA, and those entries are in
bold. Every pair has at least one, and no step exceeds 1.10.

I_p in uA at each setting, schematic:

.. list-table::
   :header-rows: 1

   * - MOS, rppd
     - k = 0
     - k = 1
     - k = 2
     - k = 3
     - k = 4
     - k = 5
     - k = 6
     - k = 7
     - largest step
   * - tt, typ
     - 1.748
     - 1.902
     - 2.070
     - 2.252
     - **2.450**
     - 2.666
     - 2.900
     - 3.155
     - 1.0880
   * - tt, bcs
     - 2.008
     - 2.185
     - **2.378**
     - **2.589**
     - 2.817
     - 3.066
     - 3.337
     - 3.628
     - 1.0884
   * - tt, wcs
     - 1.544
     - 1.679
     - 1.826
     - 1.986
     - 2.160
     - **2.349**
     - **2.556**
     - 2.780
     - 1.0879
   * - ss, typ
     - 2.001
     - 2.174
     - **2.362**
     - **2.567**
     - 2.789
     - 3.030
     - 3.291
     - 3.569
     - 1.0866
   * - ss, bcs
     - 2.291
     - **2.490**
     - 2.707
     - 2.942
     - 3.197
     - 3.474
     - 3.767
     - 4.058
     - 1.0870
   * - ss, wcs
     - 1.772
     - 1.924
     - 2.090
     - 2.271
     - **2.466**
     - 2.679
     - 2.909
     - 3.159
     - 1.0862
   * - ff, typ
     - 1.504
     - 1.638
     - 1.785
     - 1.945
     - 2.120
     - 2.310
     - **2.517**
     - 2.743
     - 1.0898
   * - ff, bcs
     - 1.734
     - 1.889
     - 2.060
     - 2.245
     - **2.447**
     - 2.667
     - 2.908
     - 3.169
     - 1.0901
   * - ff, wcs
     - 1.323
     - 1.441
     - 1.570
     - 1.710
     - 1.863
     - 2.029
     - 2.211
     - **2.409**
     - 1.0897
   * - sf, typ
     - 1.877
     - 2.041
     - 2.219
     - **2.413**
     - 2.623
     - 2.853
     - 3.102
     - 3.373
     - 1.0874
   * - sf, bcs
     - 2.152
     - **2.341**
     - **2.546**
     - 2.769
     - 3.013
     - 3.277
     - 3.563
     - 3.870
     - 1.0878
   * - sf, wcs
     - 1.659
     - 1.804
     - 1.961
     - 2.131
     - 2.317
     - **2.518**
     - 2.738
     - 2.977
     - 1.0874
   * - fs, typ
     - 1.624
     - 1.768
     - 1.925
     - 2.096
     - 2.281
     - **2.484**
     - 2.703
     - 2.942
     - 1.0887
   * - fs, bcs
     - 1.868
     - 2.035
     - 2.216
     - **2.413**
     - 2.628
     - 2.862
     - 3.115
     - 3.389
     - 1.0891
   * - fs, wcs
     - 1.432
     - 1.558
     - 1.696
     - 1.846
     - 2.009
     - 2.186
     - **2.379**
     - **2.589**
     - 1.0884

The design of the taps and the loops is in :doc:`notes/reference_range_code`.

Reference loops
---------------

``signoff sim signoff/screenbias.toml refloop --corner C`` opens sb_ref inside the Vgs loop (at the
drain of the cascode into the PMOS mirror diode) and inside the regulation amplifier's loop (at the
amplifier's input from out_low), with the refblock loads. It measures each loop by Tian's double
injection at all eight settings and prints the worst phase margin as pm_deg. It also opens the Vgs
path alone, with the local positive loop closed, and prints the lowest gain of that path as
path_gain_db. The copy of sb_ref is taken from the netlist that signoff hands the bench, so the
bench always measures the cell as it stands.

.. list-table::
   :header-rows: 1

   * - corner
     - pm_deg
     - worst loop and setting
     - path_gain_db
   * - tt
     - 62.3
     - Vgs, k = 0
     - 13.4
   * - ss_1v08_m20c
     - 57.3
     - Vgs, k = 0
     - 15.9
   * - ff_1v32_85c
     - 64.9
     - amplifier, k = 0
     - 10.8
   * - ss_rbcs_27c
     - 61.6
     - Vgs, k = 0
     - 14.0
   * - ff_rwcs_27c
     - 63.7
     - Vgs, k = 0
     - 13.0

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
     - drain capacitance at 0.45 V and 0.9 V (fF)
   * - tt
     - 119
     - 7.1
     - 4.4
     - 21.9, 16.4
   * - ss_1v08_m20c
     - 171
     - 8.2
     - 3.7
     - 21.3, 16.1
   * - ff_1v32_85c
     - 55
     - 6.0
     - 4.9
     - 23.2, 16.9

The Rout target of 18 Mohm is not reached (see :doc:`notes/sink_sizing`). The rout row holds with
1.74% at worst against 5%. The drain capacitance is the device's own (M1's drain junction and its
overlap to the held gate), from a 1 MHz AC run. The drawn core adds 0.97 fF of wiring to each column
(see :doc:`core_layout`), so the drain side carries about 23 fF against the 10 fF budget, which the
devices alone exceed (see :doc:`notes/column_drain_capacitance`).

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
