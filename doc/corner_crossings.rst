Corner crossings
================

The CI corners pair the MOS corner with the passives and with the supply and temperature that make
it worst (slow and cold at 1.08 V, fast and hot at 1.32 V). On silicon the rppd sheet resistance
moves apart from the MOS corner, and supply and temperature can cross the other way. We ran these
crossings once outside CI with ``make crossings``, which uses ``signoff/crossings/crossings.toml``
and ``signoff/crossings/sb_core.toml`` and leaves every printed line in
``build/crossings/crossings.log``. In every run the core is the extracted ``sb_core`` and sb_ref and
sb_dac are schematics.

MOS against rppd
----------------

Every MOS corner (tt, ss, ff, sf, fs) against every rppd corner (typ, bcs, wcs), at 27 C and 1.2 V,
with three mismatch samples each (seeds 1 to 3). The trim bench runs the tester's routine, which picks
the range setting, and then reads all 64 codes at that setting. Each figure is the worst of the three
samples.

.. list-table::
   :header-rows: 1

   * - MOS, rppd
     - range settings
     - code 0 (uA)
     - code 63 (uA)
     - largest step (%)
     - smallest step (%)
     - mean error after trim (%)
   * - tt, typ
     - 4
     - 3.615
     - 6.586
     - 1.035
     - 0.907
     - 0.254
   * - tt, bcs
     - 2
     - 3.510
     - 6.392
     - 1.005
     - 0.880
     - 0.407
   * - tt, wcs
     - 5, 6
     - 3.683
     - 6.389
     - 1.024
     - 0.907
     - 0.456
   * - ss, typ
     - 2, 3
     - 3.691
     - 6.408
     - 1.026
     - 0.908
     - 0.207
   * - ss, bcs
     - 1
     - 3.664
     - 6.676
     - 1.051
     - 0.918
     - 0.396
   * - ss, wcs
     - 4
     - 3.631
     - 6.617
     - 1.042
     - 0.909
     - 0.449
   * - ff, typ
     - 5, 6
     - 3.671
     - 6.370
     - 1.032
     - 0.910
     - 0.325
   * - ff, bcs
     - 4
     - 3.619
     - 6.589
     - 1.032
     - 0.910
     - 0.221
   * - ff, wcs
     - 7
     - 3.562
     - 6.489
     - 1.015
     - 0.896
     - 0.412
   * - sf, typ
     - 3
     - 3.559
     - 6.483
     - 1.016
     - 0.894
     - 0.453
   * - sf, bcs
     - 1, 2
     - 3.704
     - 6.435
     - 1.041
     - 0.917
     - 0.462
   * - sf, wcs
     - 4, 5
     - 3.663
     - 6.370
     - 1.030
     - 0.908
     - 0.470
   * - fs, typ
     - 5
     - 3.665
     - 6.680
     - 1.050
     - 0.919
     - 0.431
   * - fs, bcs
     - 3
     - 3.562
     - 6.487
     - 1.021
     - 0.892
     - 0.438
   * - fs, wcs
     - 6
     - 3.513
     - 6.401
     - 1.007
     - 0.880
     - 0.277

All fifteen meet the five trim rows (code 0 at most 3.75 uA, code 63 at least 6.25 uA, steps at most
1.2% and above 0, mean within 1.5%). The routine keeps the trimmed code between about 25 and 35,
so code 0 can reach about 3.70 uA and code 63 about 6.33 uA at worst, whatever the corner. Where two
settings are listed, the samples of one corner chose different settings. This is expected where the
untrimmed current lies near the middle of two windows.

Four of these crossings are corners of ``signoff/screenbias.toml`` and run every row in CI: the two
extremes, ss with bcs rppd (lowest setting used, 1) and ff with wcs rppd (highest, 7), and the two
that trim nearest the window's edges, sf with bcs rppd (code 0 at 3.704 uA) and ff with typical rppd
(code 63 at 6.370 uA).

Temperature against supply
--------------------------

Slow MOS with wcs passives at 1.32 V and -20 C (``x_ss_1v32_m20c``), and fast MOS with bcs passives
at 1.08 V and 85 C (``x_ff_1v08_85c``). Each block's shortest bench ran once, and the whole macro's
bank, rout, match, loop, power and start-up benches ran as well. The start-up benches ramp to 1.2 V
as their row asks, and match runs ten mismatch samples.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss, 1.32 V, -20 C
     - ff, 1.08 V, 85 C
     - limit or target
   * - refblock, I_p at setting 4 (uA)
     - 2.606
     - 2.196
     - trimmed by the range code
   * - refblock, largest step between settings
     - 1.083
     - 1.097
     - 1.10
   * - refblock, I_p settled after 1.08 V, 1 us ramp (us)
     - 1.46
     - 0.80
     -
   * - refloop, worst phase margin (deg)
     - 52.8 (Vgs loop, setting 4)
     - 65.8 (amplifier, setting 0)
     - 45
   * - refloop, Vgs path gain (dB)
     - 15.3
     - 11.0
     - 10
   * - sinkblock, Vds - Vdsat of M1 at 0.45 V (mV)
     - 171
     - 55
     - 50
   * - dacblock, largest step (%)
     - 0.981
     - 0.980
     - 1.2
   * - otablock, phase margin (deg)
     - 90.2
     - 81.9
     - 55
   * - corerout, delta (%)
     - 1.77
     - 1.33
     - 5
   * - bank, recovery after trim (ns)
     - 111.8
     - 96.2
     - 150
   * - rout, delta after trim (%)
     - 1.77
     - 1.33
     - 5
   * - match, sigma over ten samples (%)
     - 0.15 to 0.31
     - 0.13 to 0.26
     - 0.5
   * - loop, phase margin (deg)
     - 87.6
     - 83.0
     - 55
   * - startup, 1 us ramp, nominal and ten samples (us)
     - 2.07, 1.98 to 2.24
     - 1.16, 1.13 to 1.47
     - 5
   * - startup, 1 ms ramp (us)
     - 0
     - 0
     - 5
   * - power, supply current (uA)
     - 127.9
     - 184.9
     - 250 at tt

Every block works at both crossings and every row is met there, so no crossing was added as a
corner for these rows. The least margin is the sink's M1 at fast MOS and 85 C, 55 mV against the
50 mV target. It does not depend on the supply, because the sink's gate is set by the replica.

The untrimmed bank mean spreads by 0.88% (slow, cold) and 0.91% (fast, hot) over the ten match
samples, against 0.4% in the stretch row bank_mean_spread. This spread is removed by the trim and
is discussed in :doc:`notes/bank_mean_spread`.
