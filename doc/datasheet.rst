screenbias datasheet
====================

screenbias biases the 16 column lines of a CMOS image-sensor readout at 5.0 uA each, on IHP SG13G2
with sg13_lv MOS only. It runs from 1.08 to 1.32 V and from -20 to 85 C, and after every row select
it brings each column current back within 1% of its final value in 150 ns or less. A tester trims
the bank mean to 5.0 uA once, at 27 C and 1.2 V, and the result is held in a 9-bit trim register.

A constant-gm beta multiplier biases the OTA and sets a Vgs/rppd current I_p, which a 3-bit range
code scales in steps of about 1.088. A 6-bit DAC of 72 fixed and 63 switched PMOS units copies I_p
into a diode-connected replica sink. The replica's gate voltage passes a 4.4 us RC filter with a
start-up bypass, and a two-stage Miller OTA in unity gain copies it onto the shared gate line of the
16 column sinks. Each sink is a saturated NMOS on a triode NMOS, so it keeps a high output
resistance at a 0.45 V column. The OTA drives the line with an NMOS under its Miller capacitor, so
neither the supply nor the replica's noise reaches the line, which would move every column at once.

.. list-table::
   :header-rows: 1

   * - block
     - what it holds
     - in the figures below
   * - sb_ref
     - beta multiplier, start-up, Vgs/rppd loop, range taps and decoder
     - schematic with estimated wire loads
   * - sb_dac
     - 50-unit mirror reference, buffered unit gate line, 185 units in a dummy ring, switches and drivers
     - extracted from build/gds/sb_dac.gds (capacitance)
   * - sb_core
     - OTA, replica filter with its precharge buffer and timers, replica, 16 sinks and two dummies,
       and their routing
     - extracted from build/gds/sb_core.gds (capacitance)
   * - sb_trim_reg
     - trim register, rtl/sb_trim_reg.sv
     - RTL in Icarus, and the routed netlist from the kit's OpenROAD flow

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - range
     - function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - every block
   * - vss
     - ground
     - 0 V
     - every block and the column return
   * - col0 .. col15
     - analog
     - 0.45 to 0.9 V
     - column line, the drain of one sink
   * - t0 .. t5
     - digital input
     - vss or vdd
     - trim code from the register's q[5:0], t5 the MSB
   * - r0 .. r2
     - digital input
     - vss or vdd
     - range setting 4 r2 + 2 r1 + r0 from the register's q[8:6]

The register (see :doc:`trim_register`) has the ports clk, rst_n, we, d[8:0] and q[8:0]. It loads d
on a rising clk while we is high, and rst_n resets it asynchronously to 9'b100_100000, which is code
32 in range setting 4, the untrimmed state.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - column voltage
     - 0.45 to 0.9 V
   * - column load in the benches
     - two source-follower pixel rows and 1 pF of wire on each column
   * - trim
     - once, at 27 C and 1.2 V, through codes 16 and 48 and a verify read

Performance
-----------

Every figure below comes from the CI run of commit 6861451 (``.ci/run`` on a clean clone, 30 min 14 s
on 8 cores). The whole-macro benches simulate the extracted netlists of sb_core and sb_dac and the
schematic of sb_ref. signoff labels these runs "met on the schematic", because sb_ref is not drawn.
Current figures (recovery, rout, trim mean, model, register) are after trim, and the matching
figures are before it. Each sampled row gives its worst value over the samples at that corner (ten
at tt, ss and ff, three at the crossed corners). The corners are tt (1.2 V, 27 C), ss (ss MOS, wcs
passives, 1.08 V, -20 C), ff (ff MOS, bcs passives, 1.32 V, 85 C), and four MOS against rppd
crossings at 1.2 V and 27 C. The benches that read a trimmed macro (bank, rout, supply, linenoise)
trim it as the tester does, at 27 C and 1.2 V of the corner's process, and then run at the corner's
own temperature and supply with that code and setting.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - source
   * - function_tt
     - at most 150 ns
     - 105.7 ns
     - tt
     - extracted core and DAC, sb_ref schematic
   * - recovery
     - at most 150 ns
     - 108.5 ns
     - ss_1v08_m20c (104.1 to 107.8 elsewhere)
     - extracted core and DAC, sb_ref schematic
   * - recovery_fast (stretch)
     - at most 100 ns
     - 108.5 ns, missed at 7 of 7 corners (best 104.1)
     - ss_1v08_m20c
     - extracted core and DAC, sb_ref schematic
   * - matching, before trim
     - at most 0.5%
     - 0.263%
     - tt, sample 7 of 10
     - extracted core and DAC, sb_ref schematic
   * - bank_mean_spread (own, stretch)
     - at most 0.4%
     - 0.568%, missed
     - tt, 10 samples
     - extracted core and DAC, sb_ref schematic
   * - rout, after trim
     - at most 5%
     - 1.75%
     - ss_1v08_m20c
     - extracted core and DAC, sb_ref schematic
   * - trim_low
     - at most 3.75 uA
     - 3.607 uA
     - ss_1v08_m20c, 10 samples at each corner
     - extracted core and DAC, sb_ref schematic
   * - trim_high
     - at least 6.25 uA
     - 6.594 uA
     - tt
     - extracted core and DAC, sb_ref schematic
   * - trim_lsb
     - at most 1.2%
     - 1.086%
     - ss_1v08_m20c
     - extracted core and DAC, sb_ref schematic
   * - trim_monotonic
     - at least 0%
     - 0.864%
     - tt
     - extracted core and DAC, sb_ref schematic
   * - trim_mean, after trim
     - at most 1.5%
     - 0.450%
     - ff_1v32_85c
     - extracted core and DAC, sb_ref schematic
   * - trim rows at the crossings (own)
     - as above
     - 3.680 uA, 6.370 uA, 1.040%, 0.854%, 0.473%
     - ff_rtyp, sf_rbcs, ff_rtyp, ff_rwcs, ff_rwcs; 3 samples each
     - extracted core and DAC, sb_ref schematic
   * - phase_margin
     - at least 55 deg
     - 69.6 deg
     - ff_1v32_85c
     - extracted core and DAC, sb_ref schematic
   * - ref_loops_pm
     - at least 45 deg
     - 57.3 deg
     - ss_1v08_m20c
     - sb_ref schematic
   * - dac_loop_pm
     - at least 45 deg
     - 68.6 deg
     - ff_1v32_85c
     - extracted core and DAC, sb_ref schematic
   * - buffer_loop_pm (own)
     - at least 45 deg
     - 88.5 deg
     - ff_rwcs_27c
     - extracted core and DAC, sb_ref schematic
   * - startup, 1 us and 1 ms ramps to 1.2 V
     - at most 5 us
     - 2.62 us (0 on the 1 ms ramp)
     - ss MOS, wcs passives, -20 C, ramp to 1.2 V
     - extracted core and DAC, sb_ref schematic
   * - startup_mismatch (own), 1 us ramp to 1.2 V
     - at most 5 us
     - 2.92 us
     - ss MOS, wcs passives, -20 C, ramp to 1.2 V; 10 samples at each of tt, ss, ff
     - extracted core and DAC, sb_ref schematic
   * - startup_word (own), tester's word held, 1 us ramp to 1.2 V
     - at most 5 us
     - 2.63 us (code 29, setting 4)
     - ss MOS, wcs passives, -20 C, ramp to 1.2 V
     - extracted core and DAC, sb_ref schematic
   * - startup_word_written (own), tester's word written at 1.3 us
     - at most 5 us
     - 2.63 us
     - ss MOS, wcs passives, -20 C, ramp to 1.2 V
     - extracted core and DAC, sb_ref schematic
   * - startup_word_setting0 (own), code trimmed in setting 0, held
     - at most 5 us
     - 3.26 us (code 63)
     - ss MOS, wcs passives, -20 C, ramp to 1.2 V; four corners
     - extracted core and DAC, sb_ref schematic
   * - startup_word_setting0_written (own), written at 1.3 us
     - at most 5 us
     - 12.1 us, missed (open list); 4.54 us at the other three corners
     - ff_1v32_85c, ramp to 1.2 V; four corners
     - extracted core and DAC, sb_ref schematic
   * - power
     - at most 250 uA
     - 220.4 uA
     - tt
     - extracted core and DAC, sb_ref schematic
   * - supply_rejection (own)
     - at most 20 %/V
     - 7.29 %/V near 5 MHz
     - ss_1v08_m20c (7.01 to 7.16 elsewhere)
     - extracted core and DAC, sb_ref schematic
   * - line_noise (own)
     - at most 50 uV rms
     - 37.3 uV
     - ff_1v32_85c (28.1 to 32.9 elsewhere)
     - extracted core and DAC, sb_ref schematic
   * - ota_offset (own)
     - at most 0.34 mV sigma
     - 0.268 mV
     - tt, 10 samples
     - OTA schematic, block bench
   * - model
     - at most 2%
     - 0.515%
     - ss_rbcs_27c (0.289 at tt)
     - model against the macro
   * - model_tt (own)
     - at most 2%
     - 0.289%
     - tt
     - model against the macro
   * - logic_bench
     - 0 failures
     - 0 of 36 checks
     - tt
     - RTL and model
   * - logic_reset
     - 0 unknown outputs
     - 0
     - tt
     - RTL in Icarus
   * - function_register (own)
     - at most 2.5%
     - 0.284%
     - tt
     - macro, register in Icarus
   * - register_recovery (own)
     - at most 150 ns
     - 86.2 ns (code 40, setting 6)
     - tt
     - macro, register in Icarus
   * - flow_setup
     - at least 0 ns
     - 5.315 ns
     - slow Liberty, 5% derate
     - routed register
   * - flow_hold
     - at least 0 ns
     - 0.106 ns
     - fast Liberty, 5% derate
     - routed register
   * - flow_route
     - 0 violations
     - 0
     - 
     - routed register
   * - core_rout (signoff/sb_core.toml)
     - at most 5%
     - 1.768%
     - ss_1v08_m20c
     - extracted sb_core alone
   * - dac_lsb (signoff/sb_dac.toml)
     - at most 1.2%
     - 1.039%
     - ss_1v08_m20c (0.980 tt, 0.885 ff)
     - extracted sb_dac with sb_ref

Every binding row is met at every corner it names. The project's own row
startup_word_setting0_written is missed at ff_1v32_85c and stands in the open list, so ``signoff
run`` ends in SIGNOFF OPEN on signoff/screenbias.toml and in SIGNOFF PASS on the two drawn blocks'
configurations. The two stretch rows are missed. recovery_fast is limited by the falling edge,
where the column slews for about 90 ns before it reaches 0.45 V, and after a trim at 27 C the current
at a hot or cold corner differs from 5.0 uA by up to 10%, which stretches that slew.
bank_mean_spread is the spread of the untrimmed bank mean between instances, which the tester's
trim removes, and which is set by the OTA's offset and the reference's matched area (see
:doc:`notes/bank_mean_spread`).

The matching row counts each bank around its own mean, which is the column-to-column pattern that a
sensor sees: 0.263% at worst over ten instances. Pooled over all 160 sinks of the same ten instances
around one mean, the sigma is 0.574% before trim, because each instance's own mean shift (0.568%
sigma between instances) dominates it. The tester's trim removes that shift for each part.

After the trim at 27 C and 1.2 V the bank mean falls with temperature, from +5.4 to +6.8% at
-20 C to -7.8 to -10.2% at 85 C over the three process corners and supplies, and the supply moves it
by 0.53% at most between 1.08 and 1.32 V (table below the corner table, from ``make drift`` run on
the circuits and benches of commit 6861451). This follows the Vgs/rppd current
of the reference. No row of the specification bounds the absolute current over temperature, so the
datasheet only states it. A part that needs 5.0 uA at another temperature can be trimmed there,
since the register holds any code and setting.

Row noise and supply
--------------------

Whatever moves the gate line moves all 16 column currents together, which the image shows as row
noise, and correlated double sampling removes it only at low frequency. Two own rows bound it, both
on the trimmed macro at every corner. The supply bench sweeps vdd small-signal from 1 kHz to 10 MHz
and takes the largest change of any sink current per volt of vdd, relative to the bank mean. The
linenoise bench integrates the gate line's noise from 10 kHz to 10 MHz.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1v08_m20c
     - ff_1v32_85c
     - limit
   * - worst sink current per volt of vdd (%/V)
     - 7.02
     - 7.29
     - 7.16
     - 20
   * - frequency of that peak (MHz)
     - 5.0
     - 5.0
     - 5.0
     -
   * - rep from vdd at that frequency (V/V)
     - 0.133
     - 0.132
     - 0.127
     -
   * - gate line from vdd at that frequency (V/V)
     - 0.0099
     - 0.0091
     - 0.0114
     -
   * - gate-line noise, 10 kHz to 10 MHz (uV rms)
     - 31.7
     - 28.1
     - 37.3
     - 50
   * - one column's own noise from its sink, 10 kHz to 10 MHz (nA rms)
     - 2.16
     - 2.14
     - 2.15
     -

The gate line follows vdd by about 0.01 V/V at worst, so 10 mV of ripple moves every column by less
than 0.08%. The 37 uV of correlated line noise is about 0.027% of every column current, under the
0.043% that each column's own sink adds, which is not correlated between columns. Before the
replica filter and the folded OTA (the same benches at commit 0f8c351, tt), the figures were
631 %/V at 2.8 MHz, with the line following vdd by 0.89 V/V, and 208.5 uV rms.

The replica filter holds the line for about 4.4 us after any change of rep. The register should
therefore hold the tester's word when the supply comes up, or be written over its reset word early
in the power-up, and a later write settles with the filter's time constant. The filter's start-up
sequence counts from the moment the DAC's current reaches the replica. The tester's word, held on
the pins or written 0.4 us after vdd reaches 1.08 V, settles within 2.63 us at every corner
(startup_word, startup_word_written). A write into range settings 0 to 3 switches the reference's
range capacitor in and disturbs the running reference for about 1.5 us. Code 63 in setting 0
written 0.4 us after 1.08 V at ff_1v32_85c, where the reference is up by then, leaves the sinks
outside 1% for more than 12 us (startup_word_setting0_written, in the open list). A word in
settings 0 to 3 should therefore be on the pins from power-up, as in the held runs, which settle
within 3.26 us at every corner where setting 0 was run.

.. include:: datasheet_figures.rst

Curves
------

.. image:: current_code.png

Sink current against the trim code at tt and setting 4, the transistors (macro with the extracted
core and DAC) beside the model, with the columns held at 0.45, 0.675 and 0.9 V. From the model bench
of the same CI run.

.. image:: current_column_voltage.png

Current of each of the 16 sinks against its column voltage at tt, after trim. From the rout bench
of the same CI run.

.. image:: current_temperature.png

Bank mean against temperature at three supplies, after the tester's trim at 27 C and 1.2 V, at three
process corners. From the same ``make drift`` run (extracted core and DAC, sb_ref schematic).

.. image:: supply_rejection.png

Largest change of any sink current per volt of vdd against frequency at tt, relative to the bank
mean, on the trimmed macro, before and after the replica filter and the folded OTA. From the supply
bench of the same CI run, and of ``signoff sim`` at commit 0f8c351 (both with the extracted core and
DAC of their commit and the schematic of sb_ref).

.. image:: line_noise.png

Noise density of the gate line at tt on the trimmed macro, before and after. From the linenoise
bench of the same two runs.

.. image:: recovery_tt.png

Row selects and the 16 sink currents through both edges at tt, with the 1% band around each row's
final current. From the bank bench of the same CI run.

Layout
------

.. image:: sb_core.png

.. image:: sb_dac.png

sb_core (top) and sb_dac (bottom), drawn by layout/sb_core.py and layout/sb_dac.py. Both pass DRC
with zero errors and LVS (``signoff run signoff/sb_core.toml`` and ``signoff run
signoff/sb_dac.toml``), and the project's own script finds no LU.b or wide-line spacing violation on
either (``make rules``).
