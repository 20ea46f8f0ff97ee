Measurements
============

The benches leave wrdata records in their run folders, and ``benches/post.py`` turns them into figures
with the functions in ``measure/``. The trim bench drives one ngspice session line by line instead. Each
measurement refuses a record that it cannot read, and each has its tests in ``tests/``.

Recovery after a row select
---------------------------

The bank bench switches every column between two pixel rows, A at 0.90 V and B at 0.45 V. An edge
starts where the old row select begins to fall (leaves 98% of its swing) or the new one begins to rise
(leaves 2%), whichever comes first. A record with both rows selected at once, or with a select that
never moves, is refused.

For every edge and every sink we take the final current as the mean of the last 100 ns of the phase
that the edge starts. A phase ends 1 ns before the next edge, because that edge can disturb the sinks
as it begins. The settling time is the last moment that the current lies outside a 1% band around
its final value, counted from the edge, and settle_ns is the worst over every sink and both edges.
The bench also prints the peak error of each direction and mean_ua, the bank mean over the last
100 ns of the record.

A final current outside 2 to 12 uA is no settled state. A dead bank and a gate line stuck at a rail
both give one. Such a sink is refused and counts as never settled, so its settling time is the whole
phase. For example, the swapped-input fault drives the line to vdd, every sink carries about 35 uA,
and settle_ns reads 699 ns.

Start-up
--------

The supply ramps from 0 to 1.2 V in 1 us or 1 ms and then stays there for 12 us. The final current of
each sink is the mean over the last 1 us, and the run must last at least 10 us past the end of the
ramp. The figure is the time from the supply crossing 1.08 V to the last moment that any sink lies
outside a 1% band around its final current, or 0 where every sink is already in the band at the
crossing. On the 1 ms ramp the currents settle before 1.08 V, so 0 is the normal answer there.

The time step is at most 1/50 of the ramp and never over 500 ns, so 20 ns on the fast ramp. At
ss_1v08_m20c this moved the figure by 2 ns (2.127 to 2.125 us) and the worst of ten samples by 7 ns
against 1/200 of the ramp, while each run took half the CPU time. On the slow ramp the earlier 50 ns
bound made a run take about 250 s, and 500 ns gives the same 0.

A reference that never starts leaves a steady leakage, which would pass a plain band test. The deck
therefore records the operating point at full supply first, and a final current more than 5% away
from it, or outside 2 to 12 uA, is refused and counts as settling over the whole record.

Start-up with the tester's word
-------------------------------

The startupword bench first trims the macro as the tester does, at 27 C and 1.2 V of the corner's
process, or trims only the code where the run fixes the range setting (setting 0 in the rows
startup_word_setting0 and startup_word_setting0_written). It then goes back to the corner's
temperature, selects row B of the bank bench's pixel columns at 0.45 V, and records the operating
point at 1.2 V with that word. The part is then powered up twice, with the supply ramping to 1.2 V
in 1 us and every trim pin following it through 1 kohm: once at the word from the start
(settle_us), and once at the reset word, code 32 in setting 4, until a write at 1.3 us with a 2 ns
edge (written_settle_us).

The band is 1% about each sink's operating-point current rather than about the mean of its last
microsecond, because the replica filter's 4.4 us pole can leave a slow tail that would drag that
mean along with it. A run that ends outside the band is refused and counts as settling over the
whole record. The post script also reads the word back from the recorded pin voltages, before the
write and at the end, and fails unless they carry the trimmed word twice (held) or the reset word
and then the trimmed word (written), the same word in both runs, and the setting of the run.

Loop gain
---------

The loop and refloop benches use Tian's double injection at the break, from the driving side a to
the load side b. Run 1 puts an AC voltage source in series at the break, run 2 injects an AC current
into b with that source at zero. With Tv = -v(a)/v(b) from run 1 and Ti = -i/(i + i_inj) from run 2,
where i flows from a to b, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is read at
the first downward crossing of unity, interpolated on log axes. A loop gain that is not positive at
the lowest frequency is refused as positive feedback.

Trim
----

A tester trims the bank mean (the summed column current over 16) at 27 C and 1.2 V with the columns
held at 0.675 V. The DAC gives (72 + code) units, so with the trim rows' ends (code 0 at most 3.75 uA,
code 63 at least 6.25 uA) a range setting serves only while the unit current lies between 46.3 and
52.1 nA. In codes this is a window of 24 to 36 for the trimmed code, centred on 30.

The routine reads codes 16 and 48 at the nominal range setting (4) and interpolates the code that
gives 5.0 uA. From that code it predicts the setting that moves the trimmed code to 30, taking the
design's step of 1.09 between settings. It reads codes 16 and 48 there, and walks one setting at a
time while the interpolated code stays outside the window. It then writes the rounded code, reads
it, and steps one code toward 5.0 uA while that helps (at most twice). A part reads four to eight
codes in all. For example, a part whose current is 31% high interpolates to code 6 at the nominal
setting, jumps three settings down to setting 1, and trims at code 29.

The trim bench then reads all 64 codes at the chosen setting for the range and step rows.

Newton's first step from zero fails on the whole macro, so every plain op falls back to gmin
stepping, which costs about 4 s on the extracted core. The trim bench therefore solves one op at the
reset state (code 32, setting 4) in a first ngspice session, and starts the tester's session with
``.nodeset`` lines for the reference's bias nodes, the DAC line, pbias, nbias, rep and vg at those
values. For about half of the mismatch draws every later op then converges directly in about 1 s.
The same mismatch draw is used in both sessions, and the currents agree with the plain ops to within
1 ppm at the codes checked.

For the other half, Newton fails from the nodesets at most codes and each op again costs a gmin
stepping run, so a sample took up to 460 s of CPU. The failures follow the DAC's long PMOS stacks in
their shared vdd well (see :doc:`notes/model_bench_runtime`), and neither more nodesets, rshunt down
to 1e11 ohm, itl1, gminsteps, pivtol nor pivrel removed them. When any of the tester's reads needed
gmin stepping, the bench therefore reads the 64 codes in one DC sweep of a code source whose bits
are added to the pins' levels, with itl2 set to 12 and the KLU solver, as the model bench does. On
three samples at tt (one of them such a draw), reading the codes by ops and by the sweep gave the
same five figures to five digits, and the slow sample took 91 s, against 464 s by ops in a CI run.

The bank and rout decks trim the macro before they measure, because at a corner where the untrimmed
current is low, code 32 slews the column more slowly and tells nothing about a trimmed part.
``benches/trim_search.ngs`` is sourced by both decks. It reads the bank mean at code 32 for each of the
eight settings and keeps the nearest to 5.0 uA, then does the tester's two-code trim at that setting
and the verify step. Every reading starts from an empty plot, so a failed operating point leaves no
stale current behind and voids the run instead.

Spread and output resistance
----------------------------

The match bench prints sigma_pct, the sample standard deviation of the 16 column currents over
their mean, and mean_ua, the untrimmed bank mean at code 32. The rout bench sweeps every column from
0.45 to 0.9 V and prints the largest change of any sink current as a share of its current at 0.45 V.
Both refuse a bank mean outside 2 to 12 uA.
