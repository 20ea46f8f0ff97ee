Trim register
=============

sb_trim_reg holds the result of the tester's trim. Its lower six bits drive the DAC code pins
t0 .. t5 (t5 is the MSB) and its upper three bits the range code r0 .. r2. It loads d on a rising
clk while we is high, and rst_n resets it asynchronously to code 32 in range setting 4, the
untrimmed state that the start-up and match benches also assume. A tester asserts rst_n after
power-up, writes the code and setting that its trim routine found, and leaves we low from then on.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - write clock, rising edge
   * - rst_n
     - input
     - asynchronous reset, active low
   * - we
     - input
     - write enable, sampled on the rising clk edge
   * - d[8:0]
     - input
     - word to load: d[5:0] the code, d[8:6] the range setting
   * - q[8:0]
     - output
     - q[5:0] to t0 .. t5, q[8:6] to r0 .. r2

.. list-table::
   :header-rows: 1

   * - field
     - bits
     - reset value
   * - code
     - q[5:0]
     - 32 (100000)
   * - range setting
     - q[8:6]
     - 4 (100)

The reset value of the whole word is 9'b100_100000. The RTL is in ``rtl/sb_trim_reg.sv`` and
synthesises to nine flip-flops with asynchronous reset or set.

Benches
-------

Three benches cover the register. Each locked row is at the typical corner only, because the logic has
no process corner of its own. The logic bench's figures come from the model and the register run's
from transistors, with sb_core extracted and sb_ref and sb_dac as schematics.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - rows
   * - logic
     - the Icarus reset test, then sb_trim_reg under d_cosim driving one sink model through
       bridges, with a tester's write sequence
     - logic_bench (failures), logic_reset (unknown_outputs)
   * - register
     - the whole macro at tt with its trim pins driven by sb_trim_reg under d_cosim: reset, a write,
       then the row-select steps of the bank bench
     - function_register, register_recovery
   * - flow
     - the kit's stock OpenROAD flow on sb_trim_reg, then its slack at the slow and fast Liberty
       corners and its routing violations
     - flow_setup, flow_hold, flow_route

Reset test
~~~~~~~~~~

``tests/rtl/sb_trim_reg_reset.sv`` starts with every input unknown and then asserts rst_n. It checks
q after the first reset, after writes of all ones, all zeros and unknown data with clock edges while
rst_n is held, after release with we low, after a reset from a written state with every other input
unknown, and after a reset that falls on a rising clock with a write. It prints the largest number
of q bits that were unknown or high impedance at any check (unknown_outputs) and of known bits that
differed from the reset value (reset_mismatches), and it stops with an error if either is not 0.

Logic bench
~~~~~~~~~~~

``benches/logic.py`` builds the register for Icarus, compiles the sink model with OpenVAF and runs
one ngspice deck. The tester's pins are PWL sources with 1 ns edges through 1 kohm, read by an
adc_bridge at half the 1.2 V supply. The register's q leaves through a dac_bridge with 1 ns edges and
1 kohm to the model's pins t0 .. t5 and r0 .. r2, and the model sinks current from a column held at
0.675 V.

Each step is one 200 ns cycle. d and we change at its start, a reset pulse (when the step has one)
runs from 20 to 130 ns, the clock rises at 100 ns, and the current is read at 190 ns. The sequence
is a reset after power-up, a walking one and a walking zero over all nine bits, one write in each of
the eight range settings (codes 63, 0, 21, 42, 1, 40, 62 and 31), three writes with we low or without
a clock, a reset during a write, and two final writes. The script keeps the register's expected word
itself and computes the current that the model must give from the same parameters as the deck.
Every reading more than 0.01% away from it counts as a failure and is printed. One code step is at
least 0.74% (1/135), so this tolerance cannot pass a wrong bit. failures also counts the reset
test's mismatches.

The model's parameters in the deck are set away from its defaults (for example iu27 = 48.6 nA,
vrep = 0.52 V), so that both the deck and the script must use them.

Register run
~~~~~~~~~~~~

``benches/register.py`` answers the question that the logic bench cannot: whether the register,
wired to the macro, sets the current that the tester meant (design review T5). It first finds the
floating-diffusion levels of the two pixel rows at the written code, with the trim pins held by
sources, as the bank bench does. A second ngspice run then drives every trim pin from sb_trim_reg
under d_cosim, through a dac_bridge with 2 ns edges and 1 kohm.

The sequence is a reset pulse from 10 to 60 ns, 2 us to settle, a reading of the bank mean over
200 ns, a write of code 40 in setting 6, another 2 us, a second reading, and then the row-select
steps of the bank bench (row B from the first edge, row A again 700 ns later, 600 ns more). The
bank mean settles to within 0.004% about 2 us after either change, so 2 us is enough. The run also
decodes the pins at both readings and prints them.

The row function_register takes the ratio of the two readings against what the code and setting
must give,

.. math::

   \frac{72 + 40}{72 + 32} \times 1.088^{6 - 4} = 1.2748,

and write_error_pct is the distance in percent. The range step lies between 1.077 and 1.098 per
setting at the corners, so two steps may read from 2.0% below to 1.9% above 1.088 squared. The step
from code 32 to 40 adds only the DAC's 8-unit group, whose error against 112 units is well under
0.5%. The limit is therefore 2.5%. A reversed code order writes code 5 and is 31% off, a write that
does not load is 22% off, and a reversed range order (setting 3) is 22% off. We write setting 6
rather than 5, because 5 (101) reads the same in either bit order. register_recovery holds
the row-select recovery after the write at 150 ns.

Flow
~~~~

``benches/flow.py`` (also ``make flow``) runs the stock ORFS flow from ``$FLOW_HOME`` (default
/opt/orfs/flow) on ``flow/config.mk``, with its own build folder (the run folder under signoff,
build/flow otherwise). The flow repairs and times both Liberty corners (slow at 1.08 V and 125 C, fast
at 1.32 V and -40 C) with a hold margin of 50 ps. The SDC sets a 10 ns clock, I/O delays of 30% of the
period, and a derate of 5% early and late on every cell and net. We follow the kit's flow notes for
IHP: clock-tree clusters of at most 8 sinks (Liberty's fanout limit), routing tracks on the cells'
grid of 0.48 by 0.42 um, a global-routing layer adjustment of 0.3, and no decap cells among the
fillers. The die is 130 by 130 um, set by the power ring and the TopMetal stripe pitch rather than by
the nine registers.

After the flow, ``flow/report.tcl`` reads the routed database with the final extraction at each
corner and prints the worst setup and hold slack there (recovery and removal of rst_n included).
route_violations counts the detailed router's report, which must agree with its own metric. The
script fails when the flow fails or when a report is missing.

Results
-------

Every figure below is from this branch. The logic and register runs used
``signoff sim signoff/screenbias.toml BENCH --corner tt``, the register run with sb_core extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - row and limit
   * - logic: checks
     - 36
     -
   * - logic: failures
     - 0
     - logic_bench, at most 0
   * - logic: unknown_outputs (7 reset checks)
     - 0
     - logic_reset, at most 0
   * - register: bank mean at reset
     - 5.169 uA
     -
   * - register: bank mean after the write
     - 6.573 uA
     -
   * - register: ratio, against 1.2748
     - 1.2714
     -
   * - register: write_error_pct
     - 0.27%
     - function_register, at most 2.5%
   * - register: settle_ns (rise 43.2, fall 83.1)
     - 83.1 ns
     - register_recovery, at most 150 ns
   * - flow: setup slack, slow / fast
     - 5.315 / 6.193 ns
     - flow_setup, at least 0
   * - flow: hold slack, slow / fast
     - 0.325 / 0.106 ns
     - flow_hold, at least 0
   * - flow: detailed-routing violations
     - 0
     - flow_route, at most 0

The schematic register run (``--schematic``) gave the same ratio and 82.8 ns. The register run
takes about 110 s of one core, 20 s of it for the level search. The flow took 61 s and 169 s of CPU
time with ORFS's default threads under ``make flow``, and 45 s and 49 s of CPU time under
``signoff sim``. The logic bench takes about 1 s.

Bit order
~~~~~~~~~

The benches were run on copies of the project whose register loads d in another bit order.

.. list-table::
   :header-rows: 1

   * - copy
     - logic: failures
     - register: write_error_pct
   * - code bits reversed (tests/faults/reversed_code_bits.patch)
     - 24 of 36
     - 31.2% (written pins read code 5, schematic run)
   * - all nine bits reversed
     - 29 of 36
     - not run
   * - range bits reversed
     - 9 of 36
     - not run

The first is also the planted logic fault, aimed at logic_bench.
