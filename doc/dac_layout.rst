Drawn DAC
=========

sb_dac holds the unit array of the trim DAC with its mirror reference, the gate-line follower, the
switches and their drivers in one cell. ``layout/sb_dac.py`` places the kit's PCells (SG13_dev:
pmos, nmos, rppd, cmim, ntap1, ptap1, via_stack) and draws the wires as plain rectangles.
``make layout`` writes ``build/gds/sb_dac.gds`` beside the core, and ``make picture`` redraws
``doc/sb_dac.png``.

.. image:: sb_dac.png

The unit
--------

A unit is three 0.5/10 um PMOS in series, each its own PCell instance. The three active strips are
stacked 0.86 um apart, so their poly gates touch and merge into one 10 x 2.6 um gate, which is
contacted once above the top strip. The strips are joined as a serpentine on Metal1: vdd enters
the bottom strip on the left, the series nodes alternate right and left, and the drain leaves the
top strip on the right. Every unit therefore has the same shape, the same orientation of current
in each strip and the same wiring, whatever group it belongs to.

The unit's site is 11.5 x 4.3 um. Rows of sites alternate in mirror image. Two rows meet either at
a shared vdd bus, which runs on Metal1 over an N-well tie strip the length of the row, or at their
gate contacts, where each row has its own Metal1 gate bus. The whole array sits in one N-well on vdd.

Floorplan
---------

The array is 14 x 18 sites. The outer ring of 60 sites holds dummy units, and the 12 x 16 sites
inside it hold the 185 working units and seven spares. The spares sit at the ends of rows 0 to 3
on the left and rows 12 to 15 on the right (row 12 keeps one fixed unit there), so the ring simply
grows inwards at two corners and no gate bus is broken. A dummy is drawn as one PMOS of 2.22/10 um
on the unit's outline, its three strips merged into one active area, with gate, source and drain
on vdd. It gives the edge units the same poly and active neighbourhood as the inner ones while
adding one device to the extracted netlist rather than three (see :doc:`notes/dac_extracted_time`).

Each unit's drain drops onto a Metal2 stub and climbs to one of eight Metal3 tracks that run up
its column, one track a net (iout, g0 to g5, pbias). Above the array the tracks meet eight Metal2
buses. The gate buses of the 16 rows are joined by a Metal2 trunk at the left edge, which is the
line pin.

The periphery sits above the array in two rows. The NMOS row holds the first inverter of each bit,
the second inverter's NMOS, the dump diode and the follower (eight 5/0.5 um fingers), with a
substrate tie between every pair of devices. The PMOS row holds the inverters' PMOS, the switch
pairs and the shift bias device in an N-well on vdd, and the 20/0.5 um shift device stands in its
own N-well on shift at the right. Each device brings its source side and drain side down and its
gate up on Metal2 to a channel of Metal3 tracks, one per net. A net that meets more than one
channel, or the array buses, resistors or capacitor, is joined on its own vertical Metal4 link at
the left or right edge. The two rppd resistors (160 um and 150 um) lie along the bottom of the
array, and the 38 x 38 um MIM sits below them with its top plate on comp through TopMetal1 and its
bottom plate on vdd through Metal5.

Group placement
---------------

The 50 reference units form the middle of the array: rows 5 to 10 of columns 2 to 9, and one
unit each at (1, 7) and (10, 8). The rest of the array is used in pairs of sites that mirror each
other through the centre, (c, r) and (11 - c, 15 - r). Both sites of a pair always carry the same
net, so each binary group of two or more units and the reference have their centroid exactly at
the centre, and a linear gradient in any direction cancels within each group. Group 0 has one unit
and takes the site just below the reference at (5, 4). Its mirror site and the one mixed spare pair
go to the fixed units. The remaining pairs are dealt out in order of distance from the centre,
each to the group that is furthest behind its share at that point, so every group reaches from the
reference to the edge of the array.

The map below gives the inner sites from the top row (15) down. R is the reference, F a fixed unit,
0 to 5 a unit of that group and d a spare dummy.

::

   15  F F F 5 5 F 5 F F 4 F d
   14  5 5 F 5 5 F 5 F F 5 2 d
   13  F F F 3 F F 5 4 F 1 F d
   12  4 5 F 4 F F 5 3 F F F F
   11  F 4 4 F F F F 4 2 F F 5
   10  F 5 R R R R R R R R F 3
    9  F 3 R R R R R R R R F 5
    8  F 5 R R R R R R R R R 4
    7  4 R R R R R R R R R 5 F
    6  5 F R R R R R R R R 3 F
    5  3 F R R R R R R R R 5 F
    4  5 F F 2 4 0 F F F 4 4 F
    3  d F F F 3 5 F F 4 F 5 4
    2  d F 1 F 4 5 F F 3 F F F
    1  d 2 5 F F 5 F 5 5 F 5 5
    0  d F 4 F F 5 F 5 5 F F F
       0 1 2 3 4 5 6 7 8 9 0 1

``make layout`` prints the centroids, measured from the array's centre in um (x along the rows,
y across them).

.. list-table::
   :header-rows: 1

   * - net
     - units
     - centroid x (um)
     - centroid y (um)
   * - pbias (reference)
     - 50
     - 0.00
     - 0.00
   * - g5
     - 32
     - 0.00
     - 0.00
   * - g4
     - 16
     - 0.00
     - 0.00
   * - g3
     - 8
     - 0.00
     - 0.00
   * - g2
     - 4
     - 0.00
     - 0.00
   * - g1
     - 2
     - 0.00
     - 0.00
   * - g0
     - 1
     - -5.75
     - -15.05
   * - iout (fixed)
     - 72
     - +0.96
     - +0.48

The reference as 50 stacks
--------------------------

The schematic used to give the reference as three devices of 50 fingers each, which share their
two series nodes. The drawing has 50 separate stacks, so the netlist now has 50 stacks as well,
each written exactly as a unit (``ur0`` to ``ur49``). We chose this over joining the series nodes
in the layout for three reasons. Each reference unit is then its own instance with its own
mismatch, as every device that must match is. The layout needs no extra wiring across the middle
of the array. And the extracted netlist has 150 reference devices either way, because the
extraction keeps every finger of a multi-finger device as a device of its own. LVS matches the 50
stacks directly. The nominal figures do not move (dacsweep at tt on the schematic: lsb_pct
0.980224 with three 50-finger devices, 0.980122 with 50 stacks).

Ports and named nets
--------------------

Every port is labelled on its Metal4 link in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - where
   * - vdd
     - the link at the right edge of the array, stacked onto every vdd bus and onto the MIM's bottom plate
   * - vss
     - the link at the left edge, from the pull-down resistor to the NMOS row
   * - line
     - the link above the gate-bus trunk at the left edge
   * - drive, pbias, iout, t0 .. t5
     - their links at the right edge

shift, comp and dump carry text labels on their links as well, so the extracted netlist keeps those
names and the trim bench can put its nodesets on ``xdut.xdac.shift``, ``comp`` and ``dump``.

Rules
-----

Every N+ area lies in the NMOS row, which has a substrate tie beside every pair of devices, so
LU.b holds with room to spare. Every PMOS of the array lies within 1 um of an N-well tie strip, and
the PMOS row has a well tie beside every four devices. The only Metal1 lines wider than 0.3 um
are the vdd and gate buses, which keep at least 0.25 um from any other Metal1. ``make rules``
reports zero on every count for both layouts.

Results
-------

``signoff run signoff/sb_dac.toml`` gives zero DRC errors and an LVS match (665 devices and 12
ports), and meets dac_lsb on the extracted netlist. The extraction keeps capacitance only: 673
devices and 2409 capacitors. The gate line carries 0.92 pF of extracted capacitance, most of it the
gate area of the units themselves (see :doc:`core_layout` for how Magic counts it), against about
25 to 45 pF of gate load.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1v08_m20c
     - ff_1v32_85c
     - source and run
   * - dacsweep lsb_pct (%)
     - 0.980
     - 1.039
     - 0.885
     - extracted, ``signoff run signoff/sb_dac.toml``
   * - dacsweep lsb_pct (%)
     - 0.980
     - 1.039
     - 0.885
     - schematic with 50 reference stacks, ``signoff sim signoff/sb_dac.toml dacsweep --schematic``
   * - dacloop pm_deg (deg)
     - 71.4
     - 73.2
     - 68.7
     - extracted DAC and core, ``signoff sim signoff/screenbias.toml dacloop``

The dacsweep figures of the schematic before the reference became 50 stacks were 0.980, 1.04 and
0.88%. In every dacloop run the highest range setting (7) gives the least margin, about 2 deg
below the reset state, and the lowest (0) the most. An earlier version of the bench also ran codes 0
and 63 in the reset range. They gave within 0.4 deg of code 32 at all three corners (73.4 and
73.6 deg at tt, 75.0 and 75.0 at ss_1v08_m20c, 71.2 and 71.3 at ff_1v32_85c), because the switches
only steer the units' current and leave the line's load unchanged, so the bench keeps the three
range cases only.

The whole-macro benches now simulate the extracted DAC. At tt the bank bench gives 103.33 ns of
recovery and 4.970 uA of bank mean after its trim search, as with the schematic DAC (103.35 ns).
The trim bench with two samples gives lsb_pct 0.999 to 1.021% and mean_err_pct 0.115 to 0.122%.
They take 193 and 102 s of CPU, against 117 and 70 s with the schematic DAC (see
:doc:`notes/dac_extracted_time`).

The other whole-macro benches also ran once at tt with the extracted DAC and core
(``signoff sim signoff/screenbias.toml BENCH --corner tt``). They give 85.6 deg on the OTA loop,
151.0 uA of supply current, a matching sigma of 0.161 to 0.245% over ten samples, and a start-up
within 1.30 us of the 1.08 V crossing on the 1 us ramp (1.23 to 1.46 us over ten samples) and 0
on the 1 ms ramp. The untrimmed bank mean spreads by 0.79% (sigma over mean, ten samples), against
0.85% with the schematic DAC, so the stretch row bank_mean_spread is still missed (see
:doc:`notes/bank_mean_spread`).
