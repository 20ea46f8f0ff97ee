Start-up at the low range settings
==================================

A part trimmed to range setting 1 missed the start-up row at ss_rbcs_27c (ss MOS, bcs rppd, 1.2 V,
27 C), where the tester's routine picks code 28 in setting 1. The startup bench could not see it,
because it powers up every corner at the reset word (code 32, setting 4). The startupword bench
(see "Measurements", section "Start-up with the tester's word") now powers the macro up with the
tester's word, held on the pins or written over the reset word during power-up, and with the code
trimmed in setting 0. Before the fix it gave 7.35 us with the tester's word held and 7.26 us with
it written, and 7.68 and 6.19 us with code 37 in setting 0, on the drawn core (commit 2afacea,
``signoff sim signoff/screenbias.toml startupword --corner ss_rbcs_27c``).

Cause
-----

We reran the held case with the filter's nodes recorded (a copy of that run's deck). Times below
count from vdd reaching 1.08 V.

Settings 0 to 3 switch the range capacitor (xc_range, 2.4 pF) onto the reference's drive node beside
its own 1.35 pF, so the boost current slews drive nearly three times more slowly and the Vgs loop
settles with about a third of its bandwidth. At setting 1 drive came within 1 mV of its final value
about 0.5 us later than at setting 4, and pbias, the DAC line and rep followed in turn. rep rose
from 1.2 to 1.8 us after 1.08 V, against 0.7 to 1.3 us at setting 4.

The precharge's first timer counted a fixed delay from nbias and ended the precharge at 1.91 us at
either setting. The precharge buffer slews the filter capacitor at about 0.5 V/us, more slowly than
rep rose (0.7 V/us), so flt lagged rep by up to 100 mV and was still 19 mV behind when the precharge
ended. At setting 4 the same lag had shrunk to 1 mV by then. The bypass then joined rep to the
filter capacitor and the two settled together with about 1.1 us, so flt was still about 2.5 mV low
4.5 us after 1.08 V, as the release began, and the rest left with the filter's 4.4 us pole. The
sinks came within 1% of their operating-point current only at 7.35 us, against 2.11 us at setting 4.

Fix
---

The first timer now waits for the replica. A 0.5/5 um NMOS with its gate on rep (W/L 0.1, a quarter
of the sink stack's) pulls live_n low against a 0.31 uA PMOS source mirrored from nbias, and an
inverter turns that into live. live enables hold1's discharge through a switch in series with the
timer's current source, so the delay runs only once the DAC's current has reached the replica.
In the schematic runs at ss_rbcs_27c, ff_1v32_85c and ss_1v08_m20c it tripped with rep 62, 46 and
73 mV below its final value. The timer capacitor fell from 0.54 to 0.29 pF, so the precharge ends
0.9 to 1.4 us after the replica is live (0.9 us at ff_1v32_85c, 1.4 us at ss_1v08_m20c and
ff_rwcs_27c), by which time rep has come within a few millivolts of its final value in every run
we looked at. With the reset word the precharge now ends between 1.39 and 2.79 us after 1.08 V,
within 0.3 us of where the fixed delay put it (see "Replica filter and its start-up bypass").

During the supply ramp live follows vdd before nbias is up. That does no harm, because the timer's
own current comes from nbias.

The detector adds seven devices and about 0.7 uA (220.4 against 219.7 uA in the power bench at tt).
The copy sits beside the core's vss link right under the rep line, so only live_n runs to the timer
row, on a track of its own in the strip channel and a line down the left edge.

Results
-------

``signoff sim signoff/screenbias.toml startupword`` at all seven corners, on the drawn core and DAC
with sb_ref as its schematic (commit 26c0810), gives the figures below in us from 1.08 V. The
tester's word and the code in setting 0 are what the bench's trim search found at 27 C and 1.2 V of
each corner's process. CI runs setting 0 at ss_rbcs_27c, ss_1v08_m20c, ff_1v32_85c and ff_rtyp_27c
only, and the other three corners were run here. The CI run of commit 6861451 gives the same
figures for every case that it runs, and "Corner crossings" has the fifteen MOS and rppd pairs.

.. list-table::
   :header-rows: 1

   * - corner
     - tester's word (code, setting)
     - held
     - written
     - setting 0 code
     - held
     - written
   * - tt
     - 29, 4
     - 1.76
     - 1.76
     - 63
     - 2.20
     - 2.30
   * - ss_1v08_m20c
     - 29, 4
     - 2.63
     - 2.63
     - 63
     - 3.26
     - 3.62
   * - ff_1v32_85c
     - 29, 4
     - 2.01
     - 2.03
     - 63
     - 1.69
     - 12.1 (open)
   * - ss_rbcs_27c
     - 28, 1
     - 2.48
     - 2.53
     - 37
     - 2.51
     - 2.44
   * - ff_rwcs_27c
     - 31, 7
     - 1.86
     - 1.89
     - 63
     - 2.24
     - 3.11
   * - sf_rbcs_27c
     - 34, 1
     - 1.97
     - 2.21
     - 43
     - 2.00
     - 2.16
   * - ff_rtyp_27c
     - 35, 5
     - 1.40
     - 1.42
     - 63
     - 1.92
     - 4.54

Attempts
--------

1. A quarter-size copy of the whole sink stack (4/2 um on two 2/10 um halves) with the same
   threshold. On the schematic ss_rbcs_27c gave 2.49 us (held) and every case of the three rows
   passed but setting 0 written at ff_1v32_85c (12.1 us, below).
2. One 1/10 um device for the copy, the same W/L. The same 28 cases gave the same result, but the
   schematic's startup run at ss_1v08_m20c on the 1 ms ramp stopped with a time step too small at
   0.43 ms. The precharge ended there at about 0.52 V of supply. The same circuit with the old
   timer capacitor, or without the enable, ran through, so we took it for a solver hazard of that
   one timing rather than a fault of the circuit.
3. The 0.5/5 um copy, drawn. Its gate adds less to rep, the schematic runs through on both ramps
   at every corner, and the drawn core gives the figures in the datasheet.

Still open
----------

Setting 0 written at 1.3 us still fails at ff_1v32_85c, with the sinks outside 1% when the run
ends 12.1 us after 1.08 V, which is also what the schematic before the fix gave. ``make crossings``
finds the same at ff MOS with bcs rppd, 27 C (5.12 us). We reran the drawn case with the filter's
nodes recorded. At that corner the reference is already running when the write comes, 0.4 us after
1.08 V. The write switches the range capacitor onto drive, whose floating plate sat near drive's
voltage and is pulled to vss, so drive falls from 0.64 to 0.36 V and climbs back to its final
0.45 V over about 1.5 us. The DAC, primed by the reset word, still delivers its current to the
replica 0.1 us after the write, and rep overshoots by 80 mV, so the detector starts the first timer
while the reference is still recovering. The precharge ends 0.9 us later with rep 52 mV low and
still moving, and the bypass and the filter's pole leave the rest outside 1% to the end of the run.

The tester's own word in settings 0 to 3 passes written at every corner and every pair of the
crossings where the tester picks it (3.26 us at most, fs MOS with bcs rppd). A write that restarts
the filter's start-up sequence belongs to the trim-write work (E3 in the design review), and the row
stays in the open list until then.
