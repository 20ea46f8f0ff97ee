screenbias datasheet
====================

screenbias biases the 16 column lines of a CMOS image-sensor readout at 5.0 uA each, on IHP SG13G2
with sg13_lv MOS only. It runs from 1.08 to 1.32 V and from -20 to 85 C, and after every row select
it brings each column current back within 1% of its final value in 150 ns or less. A tester trims
the bank mean to 5.0 uA once, at 27 C and 1.2 V, and the result is held in a 9-bit trim register.

A constant-gm beta multiplier biases the OTA and sets a Vgs/rppd current I_p, which a 3-bit range
code scales in steps of about 1.088. A 6-bit DAC of 72 fixed and 63 switched PMOS units copies I_p
into a diode-connected replica sink. A two-stage Miller OTA in unity gain copies the replica's gate
voltage onto the shared gate line of the 16 column sinks, and each sink is a saturated NMOS on a
triode NMOS, so it keeps a high output resistance at a 0.45 V column.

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
     - OTA, replica, 16 sinks and two dummies, and their routing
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

Every figure below comes from RUN_NAME. The whole-macro benches simulate the extracted netlists of
sb_core and sb_dac and the schematic of sb_ref. signoff labels these runs "met on the schematic",
because sb_ref is not drawn. Current figures (recovery, rout, trim mean, model, register) are after
trim, and the matching figures are before it. Each sampled row gives its worst value over the
samples at that corner (ten at tt, ss and ff, three at the crossed corners). The corners are tt
(1.2 V, 27 C), ss (ss MOS, wcs passives, 1.08 V, -20 C), ff (ff MOS, bcs passives, 1.32 V, 85 C),
and four MOS against rppd crossings at 1.2 V and 27 C.

SUMMARY

.. include:: datasheet_figures.rst

Curves
------

.. image:: current_code.png

Sink current against the trim code at tt and setting 4, the transistors (macro with the extracted
core and DAC) beside the model, with the columns held at 0.45, 0.675 and 0.9 V. From the model bench
of RUN_NAME.

.. image:: current_column_voltage.png

Current of each of the 16 sinks against its column voltage at tt, after trim. From the rout bench
of RUN_NAME.

.. image:: current_temperature.png

Bank mean against temperature at three supplies, after the tester's trim at 27 C and 1.2 V, at three
process corners. From DRIFT_NAME.

.. image:: recovery_tt.png

Row selects and the 16 sink currents through both edges at tt, with the 1% band around each row's
final current. From the bank bench of RUN_NAME.

Layout
------

.. image:: sb_core.png

.. image:: sb_dac.png

sb_core (top) and sb_dac (bottom), drawn by layout/sb_core.py and layout/sb_dac.py. Both pass DRC
with zero errors and LVS (``signoff run signoff/sb_core.toml`` and ``signoff run
signoff/sb_dac.toml``), and the project's own script finds no LU.b or wide-line spacing violation on
either (``make rules``).
