Corner crossings
================

The CI corners pair the MOS corner with the passives and with the supply and temperature that make
it worst (slow and cold at 1.08 V, fast and hot at 1.32 V). On silicon the rppd sheet resistance
moves apart from the MOS corner, and supply and temperature can cross the other way. We run these
crossings outside CI with ``make crossings``, which uses ``signoff/crossings/crossings.toml`` and
``signoff/crossings/sb_core.toml``, runs its 62 jobs side by side on one core each, and leaves every
printed line in ``build/crossings/crossings.log``. The figures below are from ``make crossings`` on
commit 88fbc62 (23 min 12 s on 8 cores), whose circuits and benches are those of the CI run of
6861451. In every run the core and the DAC are extracted and sb_ref is a schematic.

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
     - 3.576
     - 6.595
     - 1.010
     - 0.864
     - 0.124
   * - tt, bcs
     - 2
     - 3.473
     - 6.402
     - 0.981
     - 0.838
     - 0.305
   * - tt, wcs
     - 5
     - 3.429
     - 6.328
     - 0.969
     - 0.828
     - 0.409
   * - ss, typ
     - 2, 3
     - 3.694
     - 6.414
     - 1.027
     - 0.903
     - 0.374
   * - ss, bcs
     - 1
     - 3.629
     - 6.687
     - 1.026
     - 0.874
     - 0.422
   * - ss, wcs
     - 4
     - 3.593
     - 6.626
     - 1.016
     - 0.866
     - 0.429
   * - ff, typ
     - 6
     - 3.680
     - 6.789
     - 1.040
     - 0.894
     - 0.189
   * - ff, bcs
     - 4
     - 3.579
     - 6.598
     - 1.011
     - 0.868
     - 0.224
   * - ff, wcs
     - 7
     - 3.521
     - 6.497
     - 0.995
     - 0.854
     - 0.473
   * - sf, typ
     - 3
     - 3.521
     - 6.492
     - 0.994
     - 0.851
     - 0.472
   * - sf, bcs
     - 1, 2
     - 3.668
     - 6.370
     - 1.023
     - 0.900
     - 0.387
   * - sf, wcs
     - 5
     - 3.673
     - 6.777
     - 1.037
     - 0.891
     - 0.422
   * - fs, typ
     - 5
     - 3.626
     - 6.689
     - 1.025
     - 0.876
     - 0.469
   * - fs, bcs
     - 3
     - 3.525
     - 6.498
     - 0.996
     - 0.850
     - 0.415
   * - fs, wcs
     - 6
     - 3.474
     - 6.409
     - 0.982
     - 0.838
     - 0.197

All fifteen meet the five trim rows (code 0 at most 3.75 uA, code 63 at least 6.25 uA, steps at most
1.2% and above 0, mean within 1.5%). The worst figures are 3.694 uA at code 0 (ss, typ), 6.328 uA
at code 63 (tt, wcs), a largest step of 1.040% (ff, typ), a smallest step of 0.828% (tt, wcs) and a
mean error of 0.473% (ff, wcs). The seven devices that the replica-live detector added to the core
draw their own mismatch, so every sample's draw differs from that of earlier runs of this list. The routine keeps the trimmed code between 26 and 34, so code 0 stays
below about 3.70 uA and code 63 above about 6.34 uA, whatever the corner. Where two settings are
listed, the samples of one corner chose different settings. This is expected where the untrimmed
current lies near the middle of two windows.

Four of these crossings are corners of ``signoff/screenbias.toml`` and run every row in CI: the two
extremes, ss with bcs rppd (lowest setting used, 1) and ff with wcs rppd (highest, 7), and the two
that trimmed nearest the window's edges in an earlier run of this list, sf with bcs rppd (code 0 at
3.694 uA then) and ff with typical rppd (code 63 at 6.347 uA then). In this run the nearest are ss
with typical rppd and tt with wcs rppd, both inside the rows.

Start-up with the tester's word
-------------------------------

The startupword bench ran at the same fifteen pairs (27 C, 1.2 V, nominal draw). Each run trims the
part as the tester does and powers it up with that word held and with it written at 1.3 us over the
reset word, and then does the same with the code trimmed in setting 0. Figures are in us from
1.08 V.

.. list-table::
   :header-rows: 1

   * - MOS, rppd
     - tester's word (code, setting)
     - held
     - written
     - setting 0 code
     - held
     - written
   * - tt, typ
     - 29, 4
     - 1.76
     - 1.76
     - 63
     - 2.20
     - 2.30
   * - tt, bcs
     - 32, 2
     - 1.96
     - 2.36
     - 52
     - 1.98
     - 2.18
   * - tt, wcs
     - 34, 5
     - 1.94
     - 1.94
     - 63
     - 2.41
     - 2.45
   * - ss, typ
     - 34, 2
     - 2.75
     - 2.90
     - 53
     - 2.78
     - 2.76
   * - ss, bcs
     - 28, 1
     - 2.48
     - 2.53
     - 37
     - 2.50
     - 2.44
   * - ss, wcs
     - 29, 4
     - 2.27
     - 2.26
     - 63
     - 3.06
     - 2.92
   * - ff, typ
     - 35, 5
     - 1.40
     - 1.42
     - 63
     - 1.92
     - 4.54
   * - ff, bcs
     - 29, 4
     - 1.20
     - 1.20
     - 63
     - 1.53
     - 5.12 (missed)
   * - ff, wcs
     - 31, 7
     - 1.86
     - 1.89
     - 63
     - 2.24
     - 3.11
   * - sf, typ
     - 31, 3
     - 2.16
     - 2.56
     - 60
     - 2.20
     - 2.28
   * - sf, bcs
     - 34, 1
     - 1.97
     - 2.21
     - 43
     - 2.00
     - 2.16
   * - sf, wcs
     - 35, 4
     - 1.94
     - 1.94
     - 63
     - 2.42
     - 2.44
   * - fs, typ
     - 28, 5
     - 1.86
     - 1.86
     - 63
     - 2.23
     - 2.35
   * - fs, bcs
     - 31, 3
     - 2.10
     - 3.26
     - 61
     - 1.99
     - 2.23
   * - fs, wcs
     - 32, 6
     - 2.11
     - 2.12
     - 63
     - 2.47
     - 2.52

The tester's word settles within 3.26 us at every pair, held or written, including the six pairs
where the tester picks a setting below 4. The slowest is fs with bcs rppd, where setting 3 is
written over the reset word and switches the range capacitor onto the running reference.
Setting 0 written misses at ff with bcs rppd, where the reference is fastest and already running
when the write comes, as at ff_1v32_85c in CI. The tester picks setting 4 there.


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
     - 0.18 to 0.29
     - 0.14 to 0.24
     - 0.5
   * - loop, phase margin (deg)
     - 79.7
     - 69.2
     - 55
   * - startup, 1 us ramp, nominal and ten samples (us)
     - 2.62, 2.56 to 2.92
     - 2.03, 1.47 to 2.61
     - 5
   * - startupword, tester's word held and written (us)
     - 2.63, 2.63
     - 2.01, 2.03
     - 5
   * - startupword, setting 0 held and written (us)
     - 3.26, 3.61
     - 1.69, 12.1 (missed)
     - 5
   * - startup, 1 ms ramp (us)
     - 0
     - 0
     - 5
   * - power, supply current (uA)
     - 213.5
     - 240.8
     - 250 at tt
   * - supply, worst sink per volt of vdd (%/V)
     - 6.46 at 5.6 MHz
     - 8.12 at 4.5 MHz
     - 20
   * - linenoise, gate line 10 kHz to 10 MHz (uV rms)
     - 27.1
     - 37.9
     - 50
   * - bufloop, precharge buffer phase margin (deg)
     - 89.8
     - 96.0
     - 45

Every block works at both crossings and every binding row is met there, so no crossing was added as
a corner for these rows. The stretch rows miss, as at the CI corners: recovery_fast (106.7 and
109.6 ns) and bank_mean_spread (0.55% and 0.67%). The startupword bench forces 1.2 V as the start-up
rows do, so at fast MOS and 85 C it repeats the CI corner ff_1v32_85c, and misses
startup_word_setting0_written there in the same way (see the open list). The least margin is the sink's M1 at fast MOS and
85 C, 55 mV against the 50 mV target. It does not depend on the supply, because the sink's gate is
set by the replica. The supply current at fast MOS, 1.08 V and 85 C is 240.8 uA, against 220.4 uA at
tt, the only corner that the power row bounds.

The untrimmed bank mean spreads by 0.55% (slow, cold) and 0.67% (fast, hot) over the ten match
samples, against 0.4% in the stretch row bank_mean_spread. This spread is removed by the trim and
is discussed in :doc:`notes/bank_mean_spread`.
