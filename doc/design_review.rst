Design review
=============

The architecture was reviewed before design work by readers who had only the specification and the
architecture. Each finding below is a case that breaks the architecture as first proposed, with the
fix that went into the design and the bench or run that covers it. A second set of cases (S1 to S4)
came from a later reading, and a review of the revised plan for the drawn core gave T1 to T5. A third
reading, of the plan for row noise and what lies beyond the specification, gave V1, V2 and U1 to U5.
A fourth reading, of restart after supply events and of the drawn macro, gave E1 to E3 and X1 to X5,
and a fifth, of the 64-column bank, gave Y1 to Y5. R1 to S4 give the first cut's schematic figures
unless a line says otherwise. T1 to T5 give the figures of the CI sign-off run on the extracted core
(sb_ref and sb_dac as schematics), and each line names its run. V1 to U5 give the figures of the CI
run of commit 88e6644 (core and DAC extracted, sb_ref schematic) unless a line says otherwise. Most of
E1 to Y5 is later work and stands in the open list.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - R1
     - Iu taken straight from a beta multiplier moves with rppd (234 to 286 ohm/sq) and K', a ratio of
       1.22 to 1.38, while the trim range and LSB rows allow only 1.205.
     - high
     - The beta multiplier biases the OTA only. A Vgs/rppd stage feeds the DAC, because Vt and rppd
       rise together at the slow corner.
     - Reference block bench at the three corners, 27 C and 1.2 V: I_p of 2.450, 2.477 and 2.435 uA,
       a ratio of 1.017 (target 1.12). CI trim bench, ten samples at each corner: code 0 at most
       3.656 uA, code 63 at least 6.596 uA, largest step 1.114%.
   * - R2
     - The stack's saturation voltage, Gm/I and a 60 um2 sink cannot all hold at ff_1v32_85c.
     - high
     - The sink was sized by simulation rather than by the budget split (see
       :doc:`notes/sink_sizing`). M1 is 16/2 um, M2 two 8/10 um halves in series, 192 um2 in all.
     - ``make sink CORNER=ff_1v32_85c``: Vds - Vdsat of M1 is 55 mV at a 0.45 V column, Gm/I 6.0 per
       V, Rout 4.9 Mohm. CI rout bench: 1.74% worst, at ss_1v08_m20c (limit 5%).
   * - R3
     - M1 and M2 draw their own Vt, so the stack's sigma exceeds Pelgrom on its total area.
     - medium
     - Simulation showed that M2 carries nearly all of the sensitivity (0.54% against 0.04% for M1 in
       a 100 um2 sink), so M2 gets the area and M1 only what its gm needs.
     - CI match bench, ten samples at tt: 0.19 to 0.27% (limit 0.5%).
   * - R4
     - The phase-margin budget leaves out the right-half-plane zero gm6/Cc.
     - medium
     - An rppd Rz of 2.1 kohm (about 2.5/gm6) in series with a 15 pF MIM Cc.
     - CI loop bench (Tian's double injection, line opened at the OTA output): 84.0 to 87.4 deg over
       the five corners. On the extracted core: 83.4 to 87.0 deg over the seven CI corners.
   * - R5
     - With W1 sized for matching, the column kick couples several mV onto the gate line.
     - medium
     - The OTA output stage drains the kick (Cline/gm6 about 20 ns). The bank bench prints the peak
       error of each edge beside the settling time.
     - CI bank bench: peak error 18.8 to 21.7% on the rising edge and 5.1 to 6.2% on the falling edge
       at the three paired corners, settled in 46 to 49 ns and 100 to 104 ns. Recovery on the
       extracted core is still open.
   * - R6
     - On the 1 ms ramp the settling figure is negative, since the current settles before 1.08 V.
     - high
     - The start-up measure reports the time from the 1.08 V crossing to the last moment out of band,
       or 0, and takes the final current at the end of a run that lasts at least 10 us past the ramp.
     - ``tests/test_startup.py``: in band at the crossing gives 0, out of band until 3 us after gives
       3.0 us, a run cut short fails. CI start-up bench: 0 on the 1 ms ramp at every corner, and at
       most 2.07 us on the 1 us ramp (see :doc:`notes/startup_gate_line` for the first cut's 17.5 us).
   * - R7
     - A gate line stuck at a rail passes the recovery, matching and start-up measures.
     - medium
     - Every measure refuses a final current outside 2 to 12 uA, and the match bench prints the mean.
     - ``tests/test_settle.py`` and ``tests/test_spread.py`` refuse a flat 40 uA record. The planted
       fault ``tests/faults/swapped_ota_inputs.patch`` drives the line to a rail (35 uA per sink), and
       function_tt reads 699 ns on it.
   * - R8
     - DAC units large enough for the LSB row raise the device count and CPU time.
     - medium
     - Units of three 0.5/10 um PMOS in series (0.64% sigma). The drawn DAC has 665 devices (the
       50-unit reference as 50 stacks, 67 one-device dummies). Each bench sets its minutes, the
       start-up bench bounds its time step, and the trim bench reads the 64 codes in one DC sweep
       where its ops need gmin stepping (see :doc:`measurements`, Trim).
     - A bank run with the extracted core and DAC takes about 150 s of one core at tt. The whole CI
       run took 24 min 42 s on 8 cores at commit af1b65a (44 min 23 s one commit earlier, before
       the trim sweep and the start-up step were changed).
   * - S1
     - A reference that never starts leaves a steady leakage that the start-up measure takes as its
       final value, so the row passes.
     - high
     - The start-up deck records the operating-point current at full supply first, and the measure
       refuses a final current more than 5% away from it, as well as one outside 2 to 12 uA.
     - ``tests/test_startup.py``: a dead record and a record 20% below the operating point fail.
   * - S2
     - Drawing the OTA and the bank as separate cells leaves their routing and their combined effect
       out of every extracted run.
     - medium
     - The core is to be drawn as one cell holding the OTA, the replica, the bank and their routing,
       with DRC, LVS, recovery, rout and phase margin run on its extracted netlist in one analog
       configuration.
     - Built: sb_core is one drawn cell, with zero DRC errors and an LVS match in
       ``signoff run signoff/sb_core.toml``. Every whole-macro bench simulates its extracted netlist.
   * - S3
     - With MOS and resistor corners crossed, Vgs/R moves by about 20%, beyond what the 6-bit DAC covers.
     - high
     - Range pins r0 and r1 switch taps on the reference's rppd string (+31% and -23%). Where the
       interpolated code falls outside the middle half of the DAC, the trim routine also reads the
       range that moves the current the right way and keeps the range whose code lies nearer 32.
     - Reference block runs at 27 C and 1.2 V: mos ss with res bcs gives +31% at range 00 and +0.7%
       with r1, mos ff with res wcs gives -24% at 00 and -0.7% with r0. ``tests/test_trim.py`` checks
       the routine's choice of range. Five trim rows of the project's own run at the two crossed corners
       in CI, three samples each: code 0 at most 3.608 uA, code 63 at least 6.586 uA, largest step
       1.030%. Superseded by the range code of T1.
   * - S4
     - A unit sigma of 0.8% leaves the 31 to 32 carry only 1.6 sigma from the LSB limit.
     - medium
     - N0 = 72 and Iu about 49 nA. The unit sigma is 0.64%, which keeps a nominal 1.0% carry three
       sigma inside the limit (see :doc:`notes/dac_unit_width`).
     - CI trim bench, ten samples at each of three corners: largest step 1.114%, smallest 0.899%.
   * - T1
     - One range setting holds the untrimmed unit current only within a window of 1.125, and r0 and r1
       stepped by 1.31 and 0.763, so typical MOS with bcs rppd fell between settings (4.096 uA at
       code 0 on the first cut).
     - high
     - A 3-bit range code grounds one of eight geometric taps of the Vgs rppd string through a
       decoder, steps of about 1.088, setting 4 nominal. The tester's routine jumps to the setting
       that its first two readings predict and walks on until the interpolated code lies in the
       window (24 to 36). See :doc:`notes/reference_range_code`.
     - ``make refrange``: every MOS and rppd pair at 27 C and 1.2 V has a setting in the window, steps
       1.077 to 1.090. ``make crossings``: all fifteen pairs meet the five trim rows with three
       samples each (code 0 at most 3.704 uA, code 63 at least 6.370 uA). CI: the trim rows at four
       crossed corners, three samples each, code 0 at most 3.704 uA, code 63 at least 6.370 uA,
       largest step 1.051%. ``tests/test_trim.py`` checks the choice of setting.
   * - T2
     - Each match run prints the spread of its own bank, so a shift common to one instance never shows,
       though a pooled 160-sink sigma counts it.
     - medium
     - The matching row keeps the per-bank figure. The match bench also prints the untrimmed bank
       mean, and the stretch row bank_mean_spread bounds its spread over the ten instances at 0.4%.
     - CI match bench at tt, ten samples: per-bank sigma 0.144 to 0.289% (limit 0.5%), bank mean
       5.081 to 5.203 uA, spread 0.854%, so the stretch row is missed (see
       :doc:`notes/bank_mean_spread`). Pooled over the 160 sinks of the same run, sigma is 0.835%.
   * - T3
     - The bank row has 19 slots, not 18. A script drawing 18 loses three devices and fails LVS.
     - medium
     - layout/sb_core.py draws 19 slots at a 24 um pitch: a dummy, sink0 to sink7, the replica,
       sink8 to sink15 and a dummy. Each column leaves on its own Metal2 wire straight up to its pin.
     - ``signoff run signoff/sb_core.toml``: LVS matches. The corerout bench prints 0.97 fF of wiring
       on every column and 493 fF on the gate line from the extracted netlist (see
       :doc:`core_layout`). The planted fault column_pin_short is caught by LVS.
   * - T4
     - The DAC's line loop and the loops inside sb_ref have no stability figure, and an operating-point
       bench passes a loop with 20 degrees of margin.
     - medium
     - The refloop command bench opens each loop of sb_ref at one device terminal in a copy of the
       cell taken from the netlist, and runs Tian's injection at all eight range settings. The DAC
       brings its follower output (drive) and its unit gate line (line) out as two pins, and the
       dacloop bench opens the loop between them in the whole macro, with the DAC and core extracted,
       in the reset state and at range settings 0 and 7.
     - CI refloop: 57.3 deg at worst (ss_1v08_m20c, Vgs loop, setting 0), 57.3 to 64.9 deg over the
       seven corners (row 45 deg). ``make crossings``: 52.8 deg at ss, 1.32 V, -20 C. CI dacloop
       (commit af1b65a): 71.4, 73.2 and 68.7 deg at tt, ss_1v08_m20c and ff_1v32_85c, 68.7 to 73.9
       deg over the seven corners, setting 7 the worst at the three main ones (see
       :doc:`dac_layout`).
   * - T5
     - The trim register holds the code but not the range, and no transistor run goes through it, so
       a reversed bit order passes every bench.
     - medium
     - The register holds the code and the range and resets to code 32 in setting 4, and the whole
       macro at tt runs once through it in ngspice (d_cosim with Icarus), from reset through a write
       of code 40 in setting 6 to the row-select steps.
     - Row function_register: the written bank mean over the reset one is 1.2714 against 1.2748
       (0.27%, limit 2.5%, ``signoff sim`` register at tt, sb_core extracted). With the code bits
       reversed it is 31.2% off (schematic run). The planted fault reversed_code_bits fails
       logic_bench.
   * - V1
     - The gate line follows vdd: a small-signal sweep of vdd on the trimmed macro moved every sink by
       631 %/V at 2.8 MHz at tt, with vg following vdd at 0.89 V/V, because the Miller capacitor made
       the OTA's PMOS driver a diode from vdd above the loop bandwidth.
     - high
     - The OTA folds its NMOS pair into PMOS sources and an NMOS mirror, and drives the line with an
       NMOS, so the Miller capacitor holds the line to vss. Its output source's gate is filtered to
       vdd through rhigh (see :doc:`notes/ota_supply_path` for the three OTAs that failed). The
       replica filter removes rep's own supply coupling. Own row supply_rejection at 20 %/V.
     - Supply bench, seven corners: 7.03 to 7.30 %/V (before: 555 to 698 %/V on the same bench at
       commit 0f8c351). vg follows vdd by about 0.01 V/V at the worst frequency.
   * - V2
     - The gate line carries the replica's and the OTA's noise to every column: 208 uV rms from 10 kHz
       to 10 MHz at tt, 0.15% rms of every column current, correlated.
     - high
     - A 124 kohm, 35 pF filter (4.4 us) between rep and the OTA's input, and an OTA with 30 pF of
       Miller capacitance, a mirror degenerated by 20 kohm and its output source's bias filtered.
       Own row line_noise at 50 uV. The linenoise bench checks that the kit's rppd makes its 4kTR
       noise in this ngspice and fails if it does not.
     - Linenoise bench, seven corners: 28.1 to 37.3 uV (before: 183 to 231 uV at commit 0f8c351);
       rppd_noise_ratio 1.00 at every corner. The own noise of one column is 2.15 nA rms (0.043%).
   * - U1
     - A filter slow enough for the noise row needs many time constants after rep settles, against
       the 5 us of the start-up row.
     - high
     - A precharge buffer copies rep onto the filter capacitor, a timed switch then joins rep to the
       filter, and a second timer opens it gradually (see :doc:`notes/replica_filter`). The OTA's
       own filtered bias has a timed bypass of its own. The register is written during power-up,
       while the filter is bypassed, as the datasheet asks.
     - startup on both ramps: at most 2.62 us (1 us ramp, ss_1v08_m20c), 0 on the 1 ms ramp.
       startup_mismatch: at most 2.96 us over ten samples at each of three corners. Loop phase margin
       69.6 to 79.1 deg. The filter itself adds no loop, and its precharge buffer, a loop
       while it runs, has 88.5 to 104.2 deg (buffer_loop_pm, seven corners).
   * - U2
     - A cascode at the DAC output shields rep only if its gate follows vdd.
     - medium
     - No cascode was added. rep still follows vdd by 0.13 to 0.16 V/V at the supply bench's worst
       frequency (5.0 to 5.6 MHz), and the replica filter passes about 0.004 V/V of it onward to the
       OTA's input (scratch runs in :doc:`notes/replica_filter`).
     - Supply bench: rep_vv and vg_vv printed at the worst frequency at every corner; the row holds at
       7.3 %/V at worst.
   * - U3
     - The bank's vss rail (1.2 um of Metal1, one tie near slot 7) drops about 0.4 mV between the
       replica and col15, 0.28% of current, which capacitance-only extraction cannot see.
     - medium
     - Metal4 and Metal5 straps of 8 um over the Metal1 rail, via stacks in every slot, and vss pins
       over both dummies and the replica (see :doc:`core_layout`, section on the bank rail).
     - Hand calculation from the drawn widths: 9.7 uV to the worst sinks. ``make rail`` (schematic bank
       with the rail's computed resistance): drop 0.005 to 0.0075 mV, gradient 0.0042 to 0.0046% at
       the three main corners; 0.063 mV at most with the three pins left open.
   * - U4
     - For the 64-column bank, an OTA offset of 0.67 mV sigma makes a 0.48% step between segments.
     - high, for the 64-column work
     - The OTA's pair is 640 um2 a side and its mirror is degenerated, for 0.34 mV or less. The
       64-column bank and its segment OTAs are later work and stand in the open list.
     - Own row ota_offset: 0.268 mV sigma over ten samples at tt (otablock, schematic OTA). The
       stretch row bank_mean_spread fell from 0.789% to 0.630%.
   * - U5
     - Once sb_ref and the assembled macro are extracted, the loop benches lose their breaks.
     - medium, for the drawn macro
     - Later work: sb_ref's three breaks come out as pin pairs of an assembly cell, joined in a top
       cell of straps. sb_ref is still a schematic, so ref_loops_pm still opens its loops in it.
     - Not yet run. The item stands in the open list.
   * - U6
     - Tester's word, setting 1, ss_rbcs_27c: the fixed precharge timer ends before rep settles,
       7.35 us.
     - high
     - First timer starts once a replica copy conducts.
     - CI of 6861451: tester's word 2.63 us at most; setting 0 written at ff_1v32_85c open.
   * - E1
     - vdd off for 2 us (0.5 us fall, 1 us rise): the OTA's bypass timer still holds about 0.8 V, so
       its output source waits for its 1 Mohm, 5 pF filter, and the columns are within 1% only 12.5
       us or more after vdd is back.
     - high
     - Later work: every bypass restarts from its cold-start state whenever the supply or the
       reference's bias falls away. Own row restart (off 1, 2 and 10 us) at 5 us.
     - Not yet built or run on this design. The item stands in the open list.
   * - E2
     - vdd dips from 1.2 to 0.8 V for 1 us: every column overshoots by 43 to 53% once vdd returns and
       is still outside 1% 14 us later.
     - high
     - Later work: the bias-good detection of E1 also catches a dip. Own row brownout at 5 us, with
       the peak error printed.
     - Not yet built or run on this design. The item stands in the open list.
   * - E3
     - A trim write from code 32 to 48 settles through the 4.4 us replica filter: within 1% after 13.9
       to 15.6 us.
     - medium
     - Later work: a write re-opens the replica filter's bypass and releases it as at start-up. Own
       row write_settle at 5 us.
     - Not yet built or run on this design. The item stands in the open list.
   * - X1
     - Equal rppd stripes make the Vgs string's geometric taps linear, so the top range step becomes
       1.111 against 1.10.
     - high
     - Later work: each tap segment drawn as one stripe of its own length; only xr_top and xr_degen
       cut into equal series stripes, written so in the schematic.
     - Not yet drawn. sb_ref_config stands in the open list.
   * - X2
     - Stacks split into fingers lose their middle nodes in LVS.
     - medium
     - Later work: strap every middle diffusion, or write each finger's stack as its own instance and
       rerun refblock, refloop and the range settings before drawing.
     - Not yet drawn. sb_ref_config stands in the open list.
   * - X3
     - On an extracted reference the loop break can open only some fingers and still pass.
     - medium
     - Later work: refloop finds every finger by model, gate net and the unordered pair of diffusion
       nets, and fails unless their widths add up to the schematic device.
     - Not yet built. sb_ref is still a schematic, where refloop opens named instances.
   * - X4
     - CI time cannot be recovered by moving samples out of it.
     - medium
     - .ci/run starts the drawn blocks' configurations beside the macro's with one core each, the
       macro's keeping every core, and prints each configuration's wall time. The register run, the
       longest single run, is queued first among the project's own rows.
     - CI run of 88e6644 on a clean clone: 24 min 6 s in all, signoff/screenbias.toml 1416 s, and
       beside it sb_core 43 s and sb_dac 209 s. A run of ab494cf that left the macro's configuration
       six cores and queued the register run last took 36 min 28 s, and the landed CI of 5d992f2,
       with the configurations one after another, 35 min 58 s. No row or sample moved.
   * - X5
     - cells/screenbias.spice neither includes nor defines its blocks, so it cannot be the macro's
       LVS schematic, and back-annotated totals would count the leaves' wiring twice.
     - low
     - Later work: the macro's configuration takes a wrapper that includes the leaf files, and only
       the top level's own share of each net goes into cells/screenbias.spice.
     - Not yet built. macro_config stands in the open list.
   * - Y1 to Y5
     - The 64-column plan: the segment step with the OTA's offset (Y1), a class-AB output (Y2), the
       bank rail's ties (Y3), CI time (Y4) and the replica off the column grid (Y5).
     - high to low, for the 64-column work
     - Later work, with review_U4 in the open list. The OTA already measures 0.268 mV of offset
       sigma, which Y1's 0.26 mV does not yet allow.
     - Not yet built or run.
