Corner crossings
================

The CI corners pair the MOS corner with the passives and with the supply and temperature that make
it worst (slow and cold at 1.08 V, fast and hot at 1.32 V). On silicon the rppd sheet resistance
moves apart from the MOS corner, and supply and temperature can cross the other way. We run these
crossings outside CI with ``make crossings``, which uses ``signoff/crossings/crossings.toml`` and
``signoff/crossings/sb_core.toml``, runs its 45 jobs side by side on one core each, and leaves every
printed line in ``build/crossings/crossings.log``. The figures below are from ``make crossings`` on
commit 9307dec (14 min 29 s on 8 cores), whose circuits and benches are those of the CI run of
88e6644. In every run the core and the DAC are extracted and sb_ref is a schematic.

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
     - 3.600
     - 6.633
     - 1.014
     - 0.867
     - 0.453
   * - tt, bcs
     - 2
     - 3.497
     - 6.439
     - 0.985
     - 0.841
     - 0.339
   * - tt, wcs
     - 5
     - 3.453
     - 6.364
     - 0.973
     - 0.831
     - 0.389
   * - ss, typ
     - 2
     - 3.467
     - 6.383
     - 0.977
     - 0.831
     - 0.405
   * - ss, bcs
     - 1
     - 3.652
     - 6.724
     - 1.029
     - 0.878
     - 0.495
   * - ss, wcs
     - 4
     - 3.616
     - 6.662
     - 1.019
     - 0.870
     - 0.493
   * - ff, typ
     - 5, 6
     - 3.685
     - 6.347
     - 1.030
     - 0.897
     - 0.479
   * - ff, bcs
     - 4
     - 3.603
     - 6.638
     - 1.015
     - 0.871
     - 0.382
   * - ff, wcs
     - 7
     - 3.545
     - 6.536
     - 0.999
     - 0.857
     - 0.334
   * - sf, typ
     - 3
     - 3.544
     - 6.528
     - 0.998
     - 0.855
     - 0.478
   * - sf, bcs
     - 1, 2
     - 3.694
     - 6.378
     - 1.027
     - 0.904
     - 0.346
   * - sf, wcs
     - 4, 5
     - 3.672
     - 6.348
     - 1.026
     - 0.894
     - 0.271
   * - fs, typ
     - 5
     - 3.650
     - 6.729
     - 1.028
     - 0.880
     - 0.426
   * - fs, bcs
     - 3
     - 3.548
     - 6.537
     - 1.000
     - 0.853
     - 0.262
   * - fs, wcs
     - 6
     - 3.498
     - 6.447
     - 0.986
     - 0.841
     - 0.454

All fifteen meet the five trim rows (code 0 at most 3.75 uA, code 63 at least 6.25 uA, steps at most
1.2% and above 0, mean within 1.5%). The worst figures are 3.694 uA at code 0 (sf, bcs), 6.347 uA
at code 63 (ff, typ), a largest step of 1.030% (ff, typ), a smallest step of 0.831% (tt, wcs) and a
mean error of 0.495% (ss, bcs). The routine keeps the trimmed code between 26 and 34, so code 0 stays
below about 3.70 uA and code 63 above about 6.34 uA, whatever the corner. Where two settings are
listed, the samples of one corner chose different settings. This is expected where the untrimmed
current lies near the middle of two windows.

Four of these crossings are corners of ``signoff/screenbias.toml`` and run every row in CI: the two
extremes, ss with bcs rppd (lowest setting used, 1) and ff with wcs rppd (highest, 7), and the two
that trim nearest the window's edges, sf with bcs rppd (code 0 at 3.694 uA) and ff with typical rppd
(code 63 at 6.347 uA).

Temperature against supply
--------------------------

Slow MOS with wcs passives at 1.32 V and -20 C (``x_ss_1v32_m20c``), and fast MOS with bcs passives
at 1.08 V and 85 C (``x_ff_1v08_85c``). Each block's shortest bench ran once, and the whole macro's
bank, rout, match, loop, power, start-up, supply, line-noise and precharge-buffer benches ran as
well. The start-up benches ramp to 1.2 V as their row asks, and match, otablock and the start-up
bench's 1 us ramp run ten mismatch samples.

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
     - 0.980
     - 0.980
     - 1.2
   * - otablock, phase margin over ten samples (deg)
     - 74.8 to 75.6
     - 64.0 to 64.7
     - 55
   * - otablock, offset sigma over ten samples (mV)
     - 0.270
     - 0.272
     - 0.34 at tt
   * - corerout, delta (%)
     - 1.77
     - 1.33
     - 5
   * - bank, recovery after trim (ns)
     - 106.7
     - 109.6
     - 150
   * - rout, delta after trim (%)
     - 1.75
     - 1.34
     - 5
   * - match, sigma over ten samples (%)
     - 0.15 to 0.27
     - 0.12 to 0.22
     - 0.5
   * - loop, phase margin (deg)
     - 79.7
     - 69.2
     - 55
   * - startup, 1 us ramp, nominal and ten samples (us)
     - 2.62, 2.42 to 2.96
     - 1.59, 1.54 to 1.92
     - 5
   * - startup, 1 ms ramp (us)
     - 0
     - 0
     - 5
   * - power, supply current (uA)
     - 212.9
     - 239.7
     - 250 at tt
   * - supply, worst sink per volt of vdd (%/V)
     - 6.47 at 5.6 MHz
     - 8.17 at 4.5 MHz
     - 20
   * - linenoise, gate line 10 kHz to 10 MHz (uV rms)
     - 27.1
     - 37.9
     - 50
   * - bufloop, precharge buffer phase margin (deg)
     - 89.8
     - 95.9
     - 45

Every block works at both crossings and every binding row is met there, so no crossing was added as
a corner for these rows. Only the stretch rows miss, as at the CI corners: recovery_fast (106.7 and
109.6 ns) and bank_mean_spread (0.62% and 0.73%). The least margin is the sink's M1 at fast MOS and
85 C, 55 mV against the 50 mV target. It does not depend on the supply, because the sink's gate is
set by the replica. The supply current at fast MOS, 1.08 V and 85 C is 239.7 uA, against 219.7 uA at
tt, the only corner that the power row bounds.

The untrimmed bank mean spreads by 0.62% (slow, cold) and 0.73% (fast, hot) over the ten match
samples, against 0.4% in the stretch row bank_mean_spread. This spread is removed by the trim and
is discussed in :doc:`notes/bank_mean_spread`.
