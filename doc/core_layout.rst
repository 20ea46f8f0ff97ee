Drawn core
==========

sb_core holds the OTA, the replica filter, the replica and the sink bank in one cell.
``layout/sb_core.py`` places the kit's PCells (SG13_dev: nmos, pmos, rppd, rhigh, cmim, ptap1,
ntap1, via_stack) and draws the wires between them as plain rectangles. ``make layout`` runs it in
KLayout and writes ``build/gds/sb_core.gds``, and ``make picture`` redraws ``doc/sb_core.png`` from
that file. The cell is 456 x 228.4 um (104,150 um2), and the filter fits in the area that was left
for it at the lower left.

.. image:: sb_core.png

Floorplan
---------

The bank is one row of 19 slots at a 24 um pitch: a dummy, sink0 to sink7, the replica, sink8 to
sink15 and a dummy. In each slot M2b sits on the vss rail, M2a above it and M1 on top, so the drain
of M1 is the stripe closest to the upper edge. Each column leaves on a short Metal2 wire straight up
to its pin, and no other wire runs beside or across it. The three gates meet on a Metal2 riser on the
slot's centre line, and the riser drops a via onto the gate line, which runs on Metal3 across
sink0 to sink15 and nowhere near a column wire. The dummies have drain, gates and source on vss.
The replica's riser runs on to its own drain and then down to the filter as rep.

The OTA is drawn below the row, with its input pair directly under the replica's slot, so vg and
flt reach the pair on short verticals. Each side of the pair is four 40/4 um instances in two rows,
ABBA over BAAB (A is M1 with its gate on vg, B is M2 with its gate on flt), so both sides share one
centroid in x and in y. The lower row is the upper one turned by 180 degrees with the sides swapped,
which gives M1 and M2 the same drain buses, gate stubs and contacts. The gates meet on two Metal3
lines in the channel between the rows, and flt drops to Metal4 where it crosses the vg line. The
drains run on Metal2 buses straight on to the folding devices, and the tail M5 sits below the pair.

One NWell to the right of the pair holds the folding sources M3 and M4 (two 16/8 um halves each, in
the order ABBA on the pair's drain buses), the diodes M11 (pd) and M13 (pc), the output source M7 and,
in a lower row, the cascodes M3c and M4c. A Metal1 vss trunk with substrate ties runs under the well,
and the NMOS devices hang below it: the mirror M8 and M9, each with its rppd degeneration resistor
on the same side, M10, M12, the output driver M6 and Rz. The start-up parts sit at the right end:
Rf with the switch across it, the bypass rhigh and the inverter, whose PMOS has its own small well.

The capacitors fill the lower right. Cc is four 35.25 x 141 um MIMs in parallel, because one MIM
may not exceed 5625 um2 (MIM.g). Their bottom plates (out) touch and one TopMetal1 sheet joins the
top plates (cz), and LVS merges the four into the schematic's 141 x 141 um capacitor. Cf (58 x 58 um)
and Cbyp (41 x 41 um) are single MIMs beside it.

The replica filter, sb_filter, takes the strip left of the pair and the lower left, under the
left half of the row. It is described in the next section.

The OTA's trunk meets the row's rail only through the Metal1 link in col6's slot, so the OTA's own
current does not flow in the bank rail. The filter's vss joins the rail at its left end, over the
left dummy, and not the trunk, so the link stays the only path between the two. Every N+ area lies
within 20 um of a substrate tie (LU.b). The sink slot needs a second tie beside M1 for this, because
M1's far edge is 22 um from the rail, and the filter's loads get a row of ties above and below
them, because the top of xl1 lies 20 um from the rail's ties. The cascodes get a row of well ties
along the lower edge of the NWell, because they lie more than 20 um from the vdd rail's ties (LU.a).

Replica filter
--------------

The filter sits between rep and the B side of the pair (see "Replica filter and its start-up
bypass" in doc/notes/). rep leaves the replica's riser just under the rail and runs left on Metal2
to the filter's four rppd segments, which are straight 1 x 120 um stripes at a 2.5 um pitch along
the top of the strip. rep enters the top stripe at its right end, the stripes are joined in turn
at alternate ends, and flt leaves the bottom stripe at its right end. The three switches sit under
those ends, with rep and flt on their upper side and their gates, gin and bo on the lower side, so
that no digital wire runs between the resistors and flt.

The filter capacitor is six 36 x 108 um MIMs in the lower left, three for each 108 x 108 um half of
the schematic, because one MIM may not exceed 5625 um2 (MIM.g). They stand at the least MIM space of
0.6 um, their bottom plates touch on vss as in the schematic, and one TopMetal1 sheet over the top
plates is flt. LVS merges the six into the schematic's two. flt rises from the sheet on a 2 um
TopMetal1 spine just right of the vss link, which picks up the resistors' end and the switches on a
short Metal3 line. At the top of the pair a Metal4 line takes flt to the replica's centre line,
where it drops onto the pair's B line across the vg line. The B line keeps the wiring it had when
rep drove it, so both sides of the pair are still wired alike. On its way flt lies over vss, the
link and the trunk, and it crosses the OTA's vdd and nbias feeds once each, far below it on Metal3.
The sheet keeps 8 um from Cc's top plate.

Under the switches stand the buffer's replica-sink loads, xl1 to xl3 and xl4 to xl6, in two like
columns side by side and the same way round. Each column is stacked like a sink slot, with xl3
(xl6) on a vss bar, xl2 (xl5) above it and xl1 (xl4) on top at the right end, and each has its
gates on a Metal2 riser at its right edge. A channel of Metal3 tracks runs under the columns, and
below it one NWell holds the buffer's PMOS: the tail source xt1 with its diode xt2, the pair xb1
and xb2 side by side, and the pull-ups xt5, xgu and xpu. The tail enable xt3, its current source
xt4 and the loads' discharge xt6 stand left of the well.

The timers' logic is drawn under the filter capacitor, as one NMOS row on a vss rail, twenty
Metal3 tracks and one PMOS row on a vdd rail along the cell's lower edge. The vss rail is tied to
the capacitor's bottom plate, and no vdd wire runs along the flt sheet. The timer MIMs stand right
of the logic, xct2 and xct1 on one vdd plate and xcg and xcd on one vss plate, 15 um clear of Cc.
pre, pre2, preb and byp reach the strip on Metal2 lines down the cell's left edge, beside the vdd
line.

The replica-live copy (xlv, 0.5/5 um) stands beside the vss link, right under the rep line, with its
source on the link and its gate contact on a short Metal2 drop from rep. Only its drain, live_n,
leaves, on the lowest strip track and a sixth line down the left edge to the timer row, where the
threshold mirror, the inverter and the timer's enable switch sit at the right end of the row. rep
carries 42.2 fF in the extraction of the CI run of commit 3d81d6b, against 40.4 fF before, and
live_n couples 0.04 fF to rep.

nbias comes from M5's gate bus. It runs on a Metal3 line between two vss lines over the loads' vss
bar, down the left edge on Metal2 over the vss line, and in the logic on a track beside a vss
track. A first drawing had it on an ordinary channel track beside pre, where the extracted core
coupled 25 fF from pre and 25 fF from vdd onto it. The end of the precharge then moved every sink
by 2.3% through the OTA's bias, and the startup run at tt (below) gave 2.34 us instead of 1.76 us.
The shielded line couples 0.4 fF to pre and 2.5 fF to vdd (2.2 fF before the filter was drawn),
and the step at the end of the precharge is 0.38%.

Long resistors are drawn as the PCells' own serpentines, with an odd number of bends so both
contacts are at one end. LVS and the kit's model both take the PCell's stripe length l, its bends b
and the stripe spacing ps, so the schematic gives those three, with l chosen so that the total
length (b + 1) l + (2 w / 1.85 + ps) b of the model comes nearest to the designed one. The stripe
spacing is 0.7 um for both kinds, because at 0.4 um the pSD and EXTBlock around the contacts leave
notches under 0.31 um (pSD.b and EXTB.b). The filter's four rppd segments fit straight, so they are
drawn as the schematic gives them (1 x 120 um, no bend).

.. list-table::
   :header-rows: 1

   * - resistor
     - designed length
     - drawn (w, l, b, ps)
     - total length in the model
   * - Re1, Re2 (rppd)
     - 77 um
     - 1 um, 11.345 um, 5, 0.7 um
     - 77.01 um
   * - Rf (rhigh)
     - 340 um
     - 0.5 um, 27.235 um, 11, 0.7 um
     - 339.99 um
   * - bypass (rhigh)
     - 676 um
     - 0.5 um, 29.585 um, 21, 0.7 um
     - 676.01 um

Bank rail
---------

The bank's current returns on three layers in parallel. The Metal1 rail, 1.2 um wide along the
lower edge of the row, takes the sources of every M2b and the row's substrate ties. Straps of Metal4
and Metal5, each 8.0 um wide, run over it and over M2b along the whole row. Every slot has the same
three via stacks from Metal1 to Metal5 (8, 12 and 10 columns of three vias, so 90 vias on each
level), placed in the gaps that rep (Metal2) and vg (Metal3) leave where they cross the rail in the
replica's slot. The rail is tied to the macro's vss over both dummies and over the replica, where the
Metal5 strap carries a vss pin, and the level above must connect its ground to all three. The Metal1
link to the OTA's rail in col6's slot stays as it was.

The budget is at most 0.1 mV between the replica's source and the source of any sink, at every
corner. We size the rail for the worst case, with the kit's highest sheet and via resistances from
the "SG13G2 Process Specification" (sections "Resistances, Line Width Deltas, Temperature
Coefficients" and "Contact & Via Resistances"), raised to 85 C with the temperature coefficients
given there, and 5.5 uA in every sink and in the replica, which is the highest trimmed current at
any corner. The specification gives no temperature coefficient for the vias, so they stay at their
27 C maximum.

.. list-table::
   :header-rows: 1

   * - part
     - drawn
     - highest at 27 C
     - at 85 C
     - per slot of 24 um
   * - Metal1 rail
     - 1.2 um
     - 135 mohm/sq, 3400 ppm/K
     - 162 mohm/sq
     - 3.23 ohm
   * - Metal4 strap
     - 8.0 um
     - 103 mohm/sq, 3500 ppm/K
     - 124 mohm/sq
     - 0.372 ohm
   * - Metal5 strap
     - 8.0 um
     - 103 mohm/sq, 3500 ppm/K
     - 124 mohm/sq
     - 0.372 ohm
   * - the three in parallel, R
     -
     -
     -
     - 0.176 ohm
   * - via stacks of one slot
     - 90 vias on each of four levels
     - 20 ohm per via
     - 20 ohm per via
     - 0.889 ohm

With the three ties, each half of the row is a chain of nine segments between two ties, with a sink
on each of the eight nodes between them. The node k segments from the nearer tie sits
R I k (9 - k) / 2 above it, so the worst sinks are the middle ones of each half (col3, col4, col11
and col12, k = 4 and 5). Their sources sit 10 R I = 10 x 0.176 ohm x 5.5 uA = 9.7 uV from the
replica's, which lies on the centre tie. At the sink's Gm/I of about 7.1 per V that is 0.007% of
current. Each via stack carries mostly its own slot's current, so it adds about the same drop under
every sink and under the replica, and the figure stands.

If the level above leaves the three Metal5 pins open, the whole bank returns through the link.
col15 is then at the far end of a chain fed from one side, 36 R I = 35 uV from the replica. The
larger term is the via stacks of col6's slot, which carry nearly all of the 93.5 uA down to the
link, so col6's source ends up about 0.07 mV below the replica's (solved for both rails and the
stacks as one network). That still meets the budget, with less margin.

The drop between two ties grows with the square of their distance (R I N^2 / 8 for N slots),
so at this rail the ties may be at most 28 slots apart, which a longer bank must keep too.

``benches/rail.sp`` checks this on the schematic bank. It places the 19 sinks of
``cells/sb_sink.spice`` on a ladder of the resistances in the table, with the Metal1 rail and the
straps as two rails joined through each slot's stacks, tied at the three pins and at the link
(8 squares of Metal1). The replica is fed 5.0 uA from an ideal source, the gate line is driven at the
replica's voltage and every column is held at 0.675 V. The resistances are the 27 C maxima, and each
resistor's temperature coefficient takes them to the corner's temperature. The deck prints the
largest source drop from the replica (drop_mv) and the largest change of any column current from
the replica's (gradient_pct). A column at 0.675 V carries about 0.77% more than the diode-connected
replica even on an ideal rail (offset_pct), so gradient_pct is taken against a replica and a column
on an ideal rail in the same deck. The deck then opens the three ties and prints the same two
figures with the link alone (drop_open_mv, gradient_open_pct).

The figures below are from ``make rail`` (``signoff sim signoff/screenbias.toml rail --corner C``),
on the schematic bank with the computed rail resistance. They run at 5.0 uA rather than 5.5 uA, and
the two-rail ladder spreads the current a little better than the lumped chain, so they sit below the
calculation.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1v08_m20c
     - ff_1v32_85c
   * - drop_mv (mV)
     - 0.0062
     - 0.0050
     - 0.0075
   * - gradient_pct (%)
     - 0.0044
     - 0.0042
     - 0.0046
   * - drop_open_mv (mV)
     - 0.058
     - 0.053
     - 0.063
   * - gradient_open_pct (%)
     - 0.041
     - 0.043
     - 0.038
   * - offset_pct (%)
     - 0.77
     - 0.76
     - 0.77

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
   * - rep
     - Metal2
     - the line from the replica's slot to the filter, just under the rail
   * - vg
     - Metal3
     - the vertical from the gate line down to the pair's vg line
   * - out
     - Metal3
     - the vertical that joins the drains of M7 and M6 and runs down to Cc
   * - nbias
     - Metal2
     - the gate bus of M5
   * - vss
     - Metal1, Metal5
     - the link between the row's rail and the OTA's trunk, and the rail's strap over both dummies
       and over the replica
   * - vdd
     - Metal1
     - the PMOS rail

out and vg are two pins. cells/screenbias.spice joins them, so the loop bench can open the loop
between them on the extracted core.

Results
-------

``signoff run -j 2 signoff/sb_core.toml`` gives zero DRC errors, an LVS match (160 devices after
merging and 22 ports in the CI run of commit 3d81d6b), the row core_rout and SIGNOFF PASS, and the
planted fault column_pin_short is still caught by LVS. ``make rules`` finds no LU.b or wide-line spacing violation. The figures below
are from runs of commit 4c093dc, all with the core extracted: corerout from that sign-off run (the
core alone), and the others from ``signoff sim signoff/screenbias.toml BENCH --corner C`` (the whole
macro, trimmed to 5.0 uA, with sb_dac extracted and sb_ref on its schematic). The startup runs add
``--at ramp=1e-6`` and give the nominal run and ten mismatch samples.

.. list-table::
   :header-rows: 1

   * - bench and figure
     - corner
     - extracted core
     - limit
   * - corerout delta_pct (core alone)
     - tt, ss_1v08_m20c, ff_1v32_85c
     - 1.500, 1.768, 1.325 %
     - at most 5% (core_rout)
   * - startup settle_us
     - tt
     - 1.76 us (samples 1.65 to 1.90 us)
     - at most 5 us (startup, startup_mismatch)
   * - startup settle_us
     - ss_1v08_m20c
     - 2.62 us (samples 2.42 to 2.96 us)
     - at most 5 us
   * - startup settle_us
     - ff_1v32_85c
     - 1.59 us (samples 1.54 to 1.92 us)
     - at most 5 us
   * - linenoise line_uv
     - tt, ff_1v32_85c
     - 31.66, 37.33 uV
     - at most 50 uV (line_noise)
   * - supply psr_pct_per_v
     - tt, ff_1v32_85c
     - 7.05, 7.20 %/V, both peaking at 5.0 MHz
     - at most 20 %/V (supply_rejection)
   * - loop pm_deg and ugf_mhz
     - ff_1v32_85c
     - 69.6 deg at 1.45 MHz
     - at least 55 deg (phase_margin)
   * - bank settle_ns
     - tt
     - 103.3 ns
     - at most 150 ns (recovery)

With every block on its schematic (``--schematic``, same commit) the same benches give 1.71 us of
start-up (nominal run only, ``--samples 0``), 31.70 uV of line noise and 5.87 %/V of supply
rejection at tt. The drawn core costs 0.05 us of start-up and no line noise. Its wiring raises the
supply figure to 7.05 %/V, and we checked where that comes from on copies of the tt supply deck of
the extracted run, edited by hand. With the DAC extracted and the core on its schematic the figure
is 5.84 %/V, and with the core's extracted couplings removed it is 5.73 %/V, so the rise is the
core's wiring. Removing only the couplings from flt and the filter's own nets to anything but vss
gives 6.95 %/V, so the filter's wiring, including the B line of the pair, accounts for 0.1 %/V and
the rest is the OTA's and the bank's wiring.

Capacitance
-----------

``signoff extract signoff/sb_core.toml`` writes ``build/extracted/sb_core.spice``, which keeps the
net names col0 .. col15, vg, rep and flt. The figures here are from that extraction of commit
4c093dc. Every column reads the same 0.97 fF of wiring: 0.62 fF to vg (its drain stripe beside M1's
poly fingers), 0.23 fF to M1's source node and 0.12 fF to vss.

The device part comes from an AC run of one schematic sink with the gate held at the replica
voltage (the imaginary part of the drain admittance over omega, at 1 MHz). It is 21.9 fF at a
0.45 V column and 16.4 fF at 0.9 V at tt, and 23.2 fF at 0.45 V at ff_1v32_85c. The drain side is
therefore well above its 10 fF budget, and the layout adds only about 1 fF of it
(see :doc:`notes/column_drain_capacitance`).

The gate line carries 603.0 fF of extracted capacitance. Note that Magic counts every gate area on
a net as area capacitance to the substrate (its poly layers include the transistor layers), so
323 fF of that figure is the channel area of the 16 sinks and of the A side of the input pair
(3712 um2 at 87 aF/um2). The other 280 fF is the edges of those gate fingers and the routing itself
(the Metal3 line, the risers, the pair's gate stubs and its vg line, and the vias), of which 29 fF
couples to the OTA's own nodes and the filter (10.3 fF to tail, 9.7 fF to f1, 4.6 fF to flt, 3.3 fF
to f2 and 1.4 fF to rep). The pair's A side has four times the gate area of the OTA drawn before
it (640 against 160 um2), which adds 42 fF. The vg and flt lines in the pair's channel are 1.2 um
apart, because at 0.4 um they coupled 8.9 fF.

flt carries 161.1 fF of wiring beside its 35 pF of MIMs, 130.7 fF of it to vss, of which 56 fF is
the channel area of the pair's B side. Its couplings to the OTA mirror those of the gate line
(10.4 fF to tail, 9.6 fF to f2 and 3.3 fF to f1), and beyond those it couples 4.6 fF to vg, 0.6 fF
to rep, 0.6 fF to vdd and 0.4 fF to nbias. No timer node reaches 0.1 fF (pre has 0.096 fF, and byp
0.034 fF). rep carries 40.4 fF, 33.9 fF of it to vss including the replica's own channel area of
192 um2, 3.7 fF to the replica's inner nodes, 1.4 fF to vg and 0.6 fF to flt. nbias carries 123.7 fF,
106.5 fF of it to vss, most of that on its shielded line.
