Drawn core
==========

sb_core holds the OTA, the replica and the sink bank in one cell. ``layout/sb_core.py`` places the
kit's PCells (SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack) and draws the wires between
them as plain rectangles. ``make layout`` runs it in KLayout and writes ``build/gds/sb_core.gds``,
and ``make picture`` redraws ``doc/sb_core.png`` from that file.

.. image:: sb_core.png

Floorplan
---------

The bank is one row of 19 slots at a 24 um pitch: a dummy, sink0 to sink7, the replica, sink8 to
sink15 and a dummy. In each slot M2b sits on the vss rail, M2a above it and M1 on top, so the drain
of M1 is the stripe closest to the upper edge. Each column leaves on a short Metal2 wire straight up
to its pin, and no other wire runs beside or across it. The three gates meet on a Metal2 riser on the
slot's centre line, and the riser drops a via onto the gate line, which runs on Metal3 across
sink0 to sink15 and nowhere near a column wire. The dummies have drain, gates and source on vss.
The replica's riser runs on to its own drain and then down to the OTA as rep.

The OTA sits under the middle of the row. The input pair is split into four 20/2 um instances per
side in the order ABBAABBA, so both sides share one centroid. The NMOS devices (pair, tail M5 and
output sink M7) share a vss rail with substrate ties, and the PMOS devices (mirror M3 and M4, output
M6) sit in one NWell with a vdd rail of well ties along its lower edge. The Miller capacitor is two
50 x 100 um MIMs in parallel beside the OTA, because one MIM may not exceed 5625 um2 (MIM.g). LVS
merges the two into the schematic's single 100 x 100 um capacitor.

Every N+ area lies within 20 um of a substrate tie (LU.b). The sink slot needs a second tie beside
M1 for this, because M1's far edge is 22 um from the rail.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - col0 .. col15
     - Metal2
     - upper edge of the row, one per slot
   * - rep, vg
     - Metal3
     - the two verticals between the replica slot and the input pair
   * - out
     - Metal3
     - the vertical that joins the drains of M6 and M7
   * - nbias
     - Metal2
     - the gate bus of M7
   * - vss
     - Metal1
     - the link between the row's rail and the OTA's rail
   * - vdd
     - Metal1
     - the PMOS rail

out and vg are two pins. cells/screenbias.spice joins them, so the loop bench can open the loop
between them on the extracted core.

Results
-------

``signoff run signoff/sb_core.toml`` gives zero DRC errors, an LVS match (66 devices after merging,
22 ports) and the row core_rout. The figures below are from the CI sign-off runs of
``signoff/sb_core.toml`` (corerout, the core alone) and ``signoff/screenbias.toml`` (the whole macro,
trimmed to 5.0 uA, with sb_ref and sb_dac on the schematic), both with the core extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1v08_m20c
     - ff_1v32_85c
     - target
   * - corerout delta_pct (%)
     - 1.500
     - 1.767
     - 1.325
     - at most 5 (core_rout)
   * - rout delta_pct, whole macro (%)
     - 1.500
     - 1.770
     - 1.327
     - at most 2.5
   * - loop pm_deg, whole macro (deg)
     - 85.5
     - 87.0
     - 83.4
     - at least 62
   * - bank settle_ns, whole macro (ns)
     - 103.3
     - 113.3
     - 95.7
     - at most 120

The same benches on the schematic core (``signoff sim ... --schematic`` on the same commit, tt,
ss_1v08_m20c and ff_1v32_85c) give 102.9, 112.8 and 95.4 ns of recovery, 86.1, 87.4 and 84.0 deg of
phase margin, and rout within 0.01% of the extracted figures. The drawn wiring costs about 0.5 ns of
recovery and 0.5 deg of margin.

Capacitance
-----------

``signoff extract signoff/sb_core.toml`` writes ``build/extracted/sb_core.spice``, which keeps the
net names col0 .. col15 and vg. Every column reads the same 0.97 fF of wiring: 0.62 fF to vg (its
drain stripe beside M1's poly fingers), 0.23 fF to M1's source node and 0.12 fF to vss.

The device part comes from an AC run of one schematic sink with the gate held at the replica
voltage (the imaginary part of the drain admittance over omega, at 1 MHz). It is 21.9 fF at a
0.45 V column and 16.4 fF at 0.9 V at tt, and 23.2 fF at 0.45 V at ff_1v32_85c. The drain side is
therefore well above its 10 fF budget, and the layout adds only about 1 fF of it
(see :doc:`notes/column_drain_capacitance`).

The gate line carries 493 fF of extracted capacitance. Note that Magic counts every gate area on a
net as area capacitance to the substrate (its poly layers include the transistor layers), so
283 fF of that figure is the channel area of the 16 sinks and of the A side of the input pair
(3232 um2 at 87 aF/um2). The other 210 fF is the edges of those gate fingers and the routing itself
(the Metal3 line, the risers, the short straps and the vias).
