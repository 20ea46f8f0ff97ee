Replica filter and its start-up bypass
======================================

The OTA no longer copies rep straight onto the gate line. sb_filter (cells/sb_filter.spice) sits
between rep and the OTA's non-inverting input and is, in normal operation, one RC pole. Four rppd
segments of 120 squares make 124 kohm, and two 108 um square MIM plates to vss make 35 pF, so the
pole sits at 4.4 us (36 kHz) at tt and between about 3.5 and 5.3 us over the resistor and capacitor
corners. The OTA's input is a gate, so no current flows in the resistor and flt equals rep within
0.5 uV at the operating point of every corner.

A plain filter would need several time constants after rep has settled, which the 5 us start-up
row does not allow. The block therefore also holds a precharge buffer, a bypass switch across the
resistor and two timers that run from nbias. All of them are off at the DC operating point.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - vdd
     - supply of the timers and the precharge buffer
   * - vss
     - ground, bottom plate of the filter capacitor
   * - nbias
     - the beta multiplier's NMOS diode, which biases the timers and the buffer
   * - rep
     - the replica's node, the filter's input
   * - flt
     - the filter's output, the OTA's non-inverting input

sb_core instantiates it as ``xfilter vdd vss nbias rep flt sb_filter`` and its OTA takes flt. The
core's own ports are unchanged.

Sizing
------

rep carries 71 to 92 nV/rtHz from 10 kHz to 300 kHz at tt, with a peak of 141 nV/rtHz near
1 MHz, and 210 uV rms from 10 kHz to 10 MHz. One pole at 4.4 us leaves 17.6 uV of it, and the
resistor adds its kT/C, 9.9 uV over the band. We took 4.4 us rather than the 2.5 us that would
just meet 30 uV, because nothing in normal operation waits for the filter and the fast corner
loses a fifth of the time constant.

The capacitor is set by the line kick. A row select moves vg by 3.3 mV at tt (bank bench), and the
OTA's input pair passes part of it to its inp through its gate capacitance. With the present OTA,
flt moves by 0.011 mV, which is about 0.12 pF of coupling. With 3 pF added from each input gate to
the pair's tail, flt moves by 0.13 mV. Only 3 pF straight from the line to flt, a bound that no
pair reaches, gives 0.24 mV, which would need about 6 pF more to come under 0.2 mV. The two plates
take 23,328 um2, and the block's MIM is 24,498 um2 in all.

Results in normal operation
---------------------------

Every figure in this note is from the schematic, and the figures of the drawn filter are in "Drawn
core", section "Results". The noise and supply figures come from the linenoise and supply decks of
``signoff sim signoff/screenbias.toml linenoise --schematic`` (and ``supply``) at each corner,
rerun with flt and rep recorded. Both decks trim the macro at 27 C and 1.2 V first.

.. list-table::
   :header-rows: 1

   * - corner
     - flt noise, 10 kHz to 10 MHz
     - flt from vdd, worst from 1 kHz to 10 MHz
   * - tt
     - 19.6 uV
     - 0.0042 V/V at 2.8 MHz
   * - ss_1v08_m20c
     - 17.0 uV
     - 0.0042 V/V at 126 kHz
   * - ff_1v32_85c
     - 24.2 uV
     - 0.0056 V/V at 2.2 MHz
   * - ss_rbcs_27c
     - 19.0 uV
     - 0.0045 V/V at 2.8 MHz
   * - ff_rwcs_27c
     - 21.6 uV
     - 0.0049 V/V at 100 kHz
   * - sf_rbcs_27c
     - 18.8 uV
     - 0.0046 V/V at 2.8 MHz
   * - ff_rtyp_27c
     - 20.8 uV
     - 0.0044 V/V at 2.8 MHz

The limits are 30 uV and 0.008 V/V. Below 10 kHz flt follows rep's own transfer (0.0023 V/V at tt,
0.0035 V/V at ff 85 C), which comes through the DAC. The peaks near 3 MHz are not the filter's.
The gate line still follows vdd by about 0.8 V/V there, and the OTA's pair couples it back onto
flt. With the OTA's input driven from flt through an ideal buffer in a test deck, the worst at tt
falls to 0.0032 V/V. Once the OTA keeps vg quiet, this part goes away.

The OTA's loop is not touched by the filter (the loop bench gives 86.1 to 88.1 degrees at the
seven corners). At tt the bank bench gives 102.7 ns of recovery against 102.9 ns without the
filter, the power bench the same 151.0 uA, and the core's own corerout bench 1.50%.

Start-up
--------

The bypass works in three steps after vdd comes up.

1. Precharge. While pre is high, a unity-gain buffer drives flt from rep through an output switch
   (xo). It has a PMOS pair, whose loads are each three copies of a sink at the replica's current,
   so that both drains of the pair sit at rep and the buffer has no systematic offset. Its 30 uA
   tail slews the 35 pF at about 0.8 V/us, so flt follows rep during the ramp. The bypass switch
   is open, so rep carries only its own load.
2. Bypass. The first timer (hold1, 0.29 pF discharged by about 0.2 uA from nbias) ends the
   precharge. It starts only once the replica is live, that is once a 0.5/5 um copy of the sink
   with its gate on rep carries more than a 0.31 uA threshold mirrored from nbias, so the delay
   counts from the DAC's current reaching the replica rather than from power-up (see "Start-up at
   the low range settings" in doc/notes/). The input and output switches open first, the buffer
   collapses one inverter later, and about 0.3 us after that the bypass switch (xsw) joins rep to
   flt. The replica then removes what is left of the buffer's offset and of the switching charge,
   with a time constant of about 1.1 us (its 29 kohm against the 35 pF).
3. Release. The second timer (hold2, started by the bypass) ends the bypass. Its gate (byp) falls
   through a starved pull-down into 0.43 pF at about 0.5 V/us, so the switch opens over about
   2 us and most of its channel charge returns through the replica.

The startup deck of ``signoff sim signoff/screenbias.toml startup --at ramp=1e-6`` on the drawn
core (circuit of commit 3d81d6b, reset word) was rerun at each corner with the filter's nodes
recorded. Times count from vdd reaching 1.08 V. The replica is live at the last rising edge of live
before the precharge ends. The release runs from byp leaving 0.9 vdd to byp falling below 50 mV.
The release step is the change of flt's distance from its operating point over the release, and
the error after is that distance 0.3 us after the release.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - replica live
     - precharge ends
     - bypass closes
     - release
     - release step
     - error after
   * - tt
     - 1.76
     - 0.94 us
     - 2.12 us
     - 2.49 us
     - 4.93 to 7.51 us
     - -0.020 mV
     - -0.045 mV
   * - ss_1v08_m20c
     - 2.62
     - 1.37 us
     - 2.79 us
     - 3.24 us
     - 6.58 to 10.04 us
     - -0.010 mV
     - -0.037 mV
   * - ff_1v32_85c
     - 2.03
     - 0.50 us
     - 1.39 us
     - 1.68 us
     - 3.26 to 5.08 us
     - -0.313 mV
     - +0.121 mV
   * - ss_rbcs_27c
     - 2.10
     - 1.04 us
     - 2.02 us
     - 2.36 us
     - 4.51 to 6.81 us
     - +0.030 mV
     - -0.096 mV
   * - ff_rwcs_27c
     - 1.48
     - 0.80 us
     - 2.17 us
     - 2.58 us
     - 5.26 to 8.10 us
     - -0.037 mV
     - -0.047 mV
   * - sf_rbcs_27c
     - 1.63
     - 0.78 us
     - 1.78 us
     - 2.10 us
     - 4.18 to 6.46 us
     - +0.000 mV
     - -0.063 mV
   * - ff_rtyp_27c
     - 1.34
     - 0.72 us
     - 1.97 us
     - 2.34 us
     - 4.76 to 7.32 us
     - -0.036 mV
     - -0.046 mV

Without the filter the same bench gave 1.24, 2.06 and 1.15 us at tt, ss_1v08_m20c and
ff_1v32_85c. The difference is the buffer's settling on 35 pF after rep has settled. At
ff_1v32_85c rep overshoots by about 35 mV once the DAC comes up and is back only 1.3 us after
1.08 V. The buffer follows it down slowly and leaves flt 2 mV high when the precharge ends, 0.9 us
after the replica is live, and the bypass removes the rest. The corner settles in 2.03 us, against
1.59 us with the old fixed delay.

The ten mismatch samples at each of the three paired corners of the same run give a settle_us of at
most 1.88 us at tt, 2.92 us at ss_1v08_m20c and 2.61 us at ff_1v32_85c. Over those thirty samples
the precharge ends between 1.34 and 3.03 us, the release ends by 10.6 us, the release step is at
most 0.46 mV and the error after the release at most 0.22 mV, both at ff_1v32_85c. The largest
steps at ff come from samples whose bypass had not yet removed all of the precharge's error, so
they move flt towards its final value.

The release ends later than the 2.3 to 4.4 us that the design review suggests for a bypass
(case U1), and at ss_1v08_m20c after 5 us. That does no harm here, because in every run the sinks
are within 1% before the release begins, and the release moves flt by well under 1% of current.

On the 1 ms ramp every corner gives 0. The copy then conducts more than the threshold, which the
PMOS mirror cannot yet deliver, while vdd is between 0.26 and 0.58 V, so the precharge ends there,
before the DAC is alive, and the filter simply tracks rep, whose slope is tiny by then.

A start-up to 1.08 V instead of 1.2 V is in no row, but we ran it at ss_1v08_m20c
(``--at vdd=1.08``, drawn core, circuit of commit 3d81d6b). It settles in 3.77 us. The buffer's
PMOS tail is short of headroom there and the bypass switch conducts weakly, so the replica does more
of the work.

Design failures
---------------

**Bypass switch alone.** The first cut had only a switch across the resistor, closed while the
supply came up. The startup bench gave 12.1 us at tt. With the switch closed, the 33 pF of that cut sat on
rep, and the DAC's 5 uA needed about 3 us to charge it, followed by the replica's 1 us time
constant. The precharge buffer now charges the capacitor while rep carries only its own load.

**Offset of an NMOS-input buffer.** An NMOS pair on a PMOS mirror, like the OTA's first stage, gave
0.7 mV of offset at ss -20 C, 7.5 mV at tt and 15.6 mV at ff 85 C in a block test with a 5 uA
replica. In unity gain its two drains sit 0.2 to 0.4 V apart. The PMOS pair on replica-like loads
gives -0.15 to +0.3 mV in the same test. In the macro its offset still reaches about +1 mV at
ff 85 C, where the bias current runs above the replica's, and the bypass step removes it.

**Loads discharging into flt.** Cutting the tail alone pulled flt down by about 20 mV, because the
loads' gate capacitance kept them sinking from flt while it discharged. ld is now grounded at the
end of the precharge.

**Tail coupling into flt.** With the buffer's inverting input on flt, the collapsing tail coupled
about 4 mV into flt through the pair's gate. The feedback now closes on bo, and the output switch
opens before the collapse.

**Leaking output switch.** With bo left near ground by the loads' leakage, the open output switch
drew 7.7 nA from flt at ff 85 C, which put flt 1 mV below rep at the operating point. bo is now
pulled to vdd, so the switch sits at a Vgs of -rep, and flt is within 0.5 uV of rep.

**Collapse coupling into rep.** The collapse then coupled into rep through the other gate of the
pair. rep dipped by up to 70 mV for some 50 ns, which through the resistor moved flt by about
0.5 mV. When the bypass closed during that dip, it put flt 1.4 mV low at tt. An input switch now
isolates the pair's gate (gin) before the collapse and pulls it to vdd, and the bypass closes
0.3 us after the switches open. The same switch takes the pair's gate off rep in normal
operation. With the gate on rep, rep followed vdd by up to 0.25 V/V near 4.5 MHz, most likely
through the gate's capacitance to the pair's n-well, against 0.12 V/V now.

**Slow precharge edge.** We tried to open the output switch slowly through a starved inverter,
so that its channel charge would go to the buffer. At ff 85 C the next inverter then tripped while
the switch still conducted, and bo's rise pushed 3 mV into flt. Plain inverters drive the
switches now, and the buffer collapses only on pre2, one stage after both switches are open.

**Timer placement.** With the precharge ending at 3.4 us at ss_1v08_m20c, one mismatch sample
settled only at 4.36 us. At ss -20 C 1% of current is less than 1 mV on the line (the sinks' Gm/I
is about 11 per volt there), so the buffer's offset and the switching steps can leave the band,
and the bypass then needs time before 5 us to bring flt back. The first timer was shortened
(1.5 us at ff to 2.8 us at ss), and its detector trips near the NMOS threshold, so that the swing
grows with temperature against the bias current. That cut the spread of the delay between ss
-20 C and ff 85 C from a factor 2.05 to 1.72, and the worst ss sample settled in 3.32 us. The
timer now counts from the replica going live (see "Start-up at the low range settings"), and ends
the precharge between 2.65 and 3.03 us at ss_1v08_m20c.

**Solver stop.** One ss mismatch sample stopped with a time step too small where the bypass
closed, on the fast edge of byp. byp now rises through a weak pull-up over tens of nanoseconds.

**Release step.** With a 4/0.5 um bypass switch and byp falling at about 1 V/us, the release
moved flt by 0.32 mV at ff_1v32_85c. The switch is now 2/0.25 um, which halves its channel charge
for the same conductance, and byp falls at 0.5 V/us. The step is 0.13 mV at that corner.
