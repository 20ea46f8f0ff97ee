Reference: the 3-bit range code and its loops
=============================================

The range code k = 4 r2 + 2 r1 + r0 grounds one of eight taps at the bottom of the Vgs rppd
string through a 10/0.13 um switch, and a static decoder raises exactly one select line. k = 4 is
the reset state and gives I_p = 2.45 uA at tt. Every step raises I_p by about 1.088, so the settings
run from 0.71 to 1.29 of nominal. A binary-weighted series string was not used, because its top
step would be 1.11 where the bottom one is 1.07.

Taps and the current law
------------------------

The first tap set stepped the string resistance by 1.08, and I_p stepped by 1.105 at tt, over the
1.10 limit. I_p does not go as 1/R. The Vgs device rises in Vgs with the loop current, so I_p goes
about as R^-1.3 near 0.31 V of Vgs. The taps were then fitted in simulation for steps of 1.088 at
tt, which takes resistance steps of about 1.067. The steps stay between 1.077 and 1.090 at every
MOS and rppd corner at 27 C and 1.2 V, and between 1.074 and 1.098 at ss_1v08_m20c and
ff_1v32_85c.

Loop compensation
-----------------

The refloop bench measured each loop with the fixed 1.35 pF on drive and the old 0.38 pF on the
amplifier. Two settings failed the 45 degree row:

* The Vgs loop gave 46.7 degrees at ss_1v08_m20c and k = 0. Low settings raise the string
  resistance and with it the loop gain. r2 = 0 now switches 2.4 pF onto drive, which gives
  57.3 degrees there. The reset state k = 4 starts without it.
* The regulation amplifier gave 42.7 degrees at ff_1v32_85c and k = 0. A 0.6 pF capacitor gave
  47.9 degrees and 0.94 pF gave 51.3 degrees, but the larger one stretched the start on a 1 us ramp
  from 0.82 to 1.43 us at tt. The amplifier now has 0.38 pF behind a 104 kohm rppd, a zero near
  4 MHz. It gives 64.9 degrees at ff_1v32_85c and the start is back at 0.82 us.

Gain condition of the local loop
--------------------------------

The PMOS copy of the loop current into the Vgs device closes a positive loop inside the Vgs loop.
That loop alone has a gain above 1, so the Vgs loop is conditionally stable and needs a Vgs path gain
above 1 with the positive loop closed. We keep 10 dB. With the old 0.1 uA seed it fell to 9.98 dB at
ff_1v32_85c (k = 5). The seed is now 0.3 uA, which gives 10.8 dB there. It costs supply rejection,
as the beta multiplier's own supply dependence now reaches I_p. The sensitivity rose from 0.37 to
1.08 %/V at tt (1.89 %/V at ss MOS with bcs rppd), which is still under 0.25% from 1.08 to 1.2 V.
The mismatch of I_p is unchanged (0.43% over 40 seeds at tt with the refblock loads, against
0.43% before).

Results
-------

``signoff sim signoff/screenbias.toml refloop --corner C``, schematic, worst over the eight settings.
The path gain is the Vgs path alone at 10 Hz, with the positive loop closed.

.. list-table::
   :header-rows: 1

   * - corner
     - Vgs loop (deg, at k)
     - amplifier loop (deg, at k)
     - path gain (dB)
   * - tt
     - 62.3 at 0
     - 73.0 at 0
     - 13.4
   * - ss_1v08_m20c
     - 57.3 at 0
     - 77.8 at 0
     - 15.9
   * - ff_1v32_85c
     - 67.2 at 0
     - 64.9 at 0
     - 10.8
   * - ss_rbcs_27c
     - 61.6 at 0
     - 74.2 at 0
     - 14.0
   * - ff_rwcs_27c
     - 63.7 at 0
     - 71.4 at 0
     - 13.0

At ss MOS the top settings starve the Vgs loop (13 dB of DC gain at k = 7, where I_p is 3.3 to
4.1 uA), and its steps shrink to 1.074. No part trims there, because ss MOS needs k = 4 or below.

Trim routine
------------

The tester's routine (measure/trim.py and benches/trim.py) still knows only the two range pins of
the first cut. It holds r2 high and reads r1 as the lower range, which is now k = 6 and raises the
current. At ss_rbcs_27c it therefore keeps k = 4 and trims to code 5 or 6, and the crossed trim rows
fail (two samples): code 0 gives 4.66 uA (limit 3.75 uA) and the largest step is 1.34% (limit 1.2%).
The routine must choose among the eight settings before those rows can be met.
