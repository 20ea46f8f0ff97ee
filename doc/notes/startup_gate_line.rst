Start-up: the DAC gate line and the reference loop
==================================================

The first whole-macro start-up run (startup bench, tt, 1 us ramp to 1.2 V) settled 17.5 us after the
supply reached 1.08 V, against the 5 us limit. The 1 ms ramp gave 0.

Cause
-----

Two slow nodes sat in series.

* The DAC's gate line carried about 11000 um2 of PMOS gate (80 to 90 pF), and only the 50-unit
  mirror diode at 2.45 uA drove it. Its time constant C/gm was about 5 us. A diode built from units
  cannot beat the unit's own Cgate/gm (about 1.3 us) times (1 + N/D), whatever its size.
* The reference's Vgs/rppd loop ran at about 0.2 MHz, because its matched devices were large for
  2.45 uA, and I_p took 3.5 to 4 us to settle after 1.08 V.

Fix
---

The DAC now drives its gate line through a buffer. The 50-unit reference stack senses the current
that sb_ref sinks from pbias, a PMOS level shift and an NMOS follower drive the line, and an rppd
pull-down of about 15 uA sets the follower's bias. A 2.2 pF MIM with a 39 kohm rppd zero on pbias
makes pbias the dominant pole (70 to 77 degrees at the three corners). The unit shrank from three
2/10 um to three 0.5/10 um devices, which cuts the line load to about 22 pF and raises the unit
sigma to 0.64%, still inside the 0.8% that keeps the 31 to 32 carry three sigma from the LSB limit.

The reference loop now runs at four times I_p with shorter sinks, and a fast-start branch pushes
current into the loop and presets its cascodes until the loop carries a tenth of its current. I_p
settles in 0.8 to 1.3 us after 1.08 V.

Together they cost about 33 uA of supply current. The power bench gives 150.8 uA at tt (limit
250 uA), against 117 uA before.

Result
------

The startup bench gives 1.26 us at tt, 2.07 us at ss_1v08_m20c and 1.22 us at ff_1v32_85c on the
1 us ramp, and 0 on the 1 ms ramp at all three (schematic, ``make startup CORNER=...``).
