# screenbias

screenbias is a trimmed column-bias macro for the readout of a CMOS image sensor, on IHP SG13G2 with
sg13_lv transistors only. It sinks 5.0 uA from each of 16 column lines and brings every column current
back within 1% in 150 ns after a row select, from 1.08 to 1.32 V and -20 to 85 C. A tester trims the
bank mean to 5.0 uA once, at 27 C, through a 3-bit range code and a 6-bit trim code.

Each column sink is a saturated NMOS (M1) on a triode NMOS (M2), gates tied to one gate line, which is
the triode-MOS source degeneration of "Resistor, inductor and MOS source degeneration" (section 0216).
The triode device degenerates M1 with little headroom, so the sink keeps a high output resistance at a
0.45 V column and a low Gm/I, which makes its current less sensitive to mismatch and to any kick on
the gate line.

```
            vdd
             |
  +---------------------------+  pbias (I_p)  +-----------------------------+  rep
  | sb_ref                    |<--------------| sb_dac                      |---------+
  | beta multiplier, rppd,    |               | 50-unit reference, buffered |         |
  | start-up; Vgs/rppd loop   |               | gate line, (72 + code) x Iu |         |
  | range code r2 r1 r0       |               | t5 .. t0                    |         |
  +---------------------------+               +-----------------------------+         |
              | nbias        +------------------------------------------------------|-------+
              +------------->| sb_core (drawn)                                      v       |
                             |  +---------+  (+) <-- sb_filter <-- replica (diode)         |
                             |  | sb_ota  |  (-) <--+  (124 k, 35 pF, start-up bypass)     |
                             |  |     out |--> out  |   16 x sb_sink, a dummy at each end  |--> col0..col15
                             |  +---------+    vg --+--> gate line                         |
                             +-------------------------------------------------------------+
                  out and vg are joined in cells/screenbias.spice, so a bench can open the loop there,
                  and so are the DAC's follower output (drive) and its unit gate line (line)
```

## How it works

The beta multiplier is the master reference. It biases the OTA through nbias, so the OTA's gm and its
rppd nulling resistor track, and it seeds a loop that forces the Vgs of an NMOS across a second rppd.
Vt and rppd rise together at the slow corner, so that Vgs/R current moves by only 0.8% over the three
paired corners at 27 C. sb_ref sinks it (I_p, 2.45 uA at tt) from the DAC. Where MOS and resistor
corners cross, the current moves by up to +31% and -24%. A 3-bit range code grounds one of eight taps
of the rppd string through a decoder, and each setting raises I_p by about 1.088. Setting 4 is
nominal and is the reset state.

The DAC senses I_p with a 50-unit PMOS stack and drives the gate line of its units through a level
shift and an NMOS follower, so the line settles in about a microsecond at start-up. Each unit is
three 0.5/10 um PMOS in series at about 49 nA. 72 units always feed the output, and six binary
groups of 1 to 32 units are steered to the output or to a dump, so code 0 gives about 3.5 uA and code
63 about 6.6 uA.

The DAC is drawn as a unit array inside a ring of dummy units, with the 50-unit reference in the
middle and each binary group placed in pairs mirrored through the centre, so that a linear gradient
cancels in every group (see "Drawn DAC" in doc/).

The DAC current flows into a diode-connected replica sink in the middle of the bank. The replica's
gate voltage passes a low-pass filter (124 kohm of rppd and 35 pF, a 4.4 us pole), so the noise of
the DAC, the reference and the replica, and the supply that the DAC's drains couple onto the replica,
do not reach the gate line. At start-up a buffer precharges the filter and a timed switch bypasses
it, so the filter does not slow the start. The precharge ends about a microsecond after the DAC's
current reaches the replica, so a reference that settles late at a low range setting does not cut
it short. A two-stage Miller OTA in unity gain copies the filtered
voltage onto the gate line of the 16 sinks (about 23 pF). Its NMOS input pair folds into PMOS
sources and an NMOS mirror, and its output driver is an NMOS, so above the loop bandwidth the Miller
capacitor holds the line to vss and not to vdd. Whatever moves the line moves every column at once,
which the image shows as row noise, so the supply and the line's noise have rows of their own. The
filter, the OTA, the replica and the bank are one drawn cell, sb_core, and every whole-macro bench
simulates its extracted netlist.

A tester reads the bank mean at codes 16 and 48, picks the range setting whose window holds the part,
trims the code by interpolation and verifies it. The method is in "Measurements" (doc/), section "Trim".
The result goes into the trim register, sb_trim_reg, which resets to code 32 in setting 4 (see "Trim
register" in doc/). The Verilog-A model gives each sink current from the code, the range setting, the
column voltage and the temperature, with its parameters taken from block benches at each corner
(see "Model" in doc/). The datasheet is doc/datasheet.rst.

### Ports

| port | kind | range | use |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | every block |
| vss | ground | 0 V | every block and the column return |
| col0 .. col15 | analog | 0.45 to 0.9 V | column line, the drain of one sink |
| t0 .. t5 | digital input | vss or vdd | trim code, t5 is the MSB, code 32 is the untrimmed mid-code |
| r0 .. r2 | digital input | vss or vdd | range setting 4 r2 + 2 r1 + r0, current rising with the setting, 4 is nominal |

| block | file | ports |
|---|---|---|
| sb_ref | cells/sb_ref.spice | vdd vss pbias nbias r0 r1 r2 |
| sb_dac | cells/sb_dac.spice, typed out by cells/gen_sb_dac.py, drawn by layout/sb_dac.py | vdd vss pbias t0 t1 t2 t3 t4 t5 iout drive line |
| sb_core | cells/sb_core.spice, drawn by layout/sb_core.py | vdd vss nbias rep out vg col0 .. col15 |
| sb_ota | cells/sb_ota.spice, inside sb_core | vdd vss nbias inp inn out |
| sb_filter | cells/sb_filter.spice, inside sb_core | vdd vss nbias rep flt |
| sb_bank | cells/sb_bank.spice, inside sb_core | col0 .. col15 rep vg vss |
| sb_sink | cells/sb_sink.spice, inside sb_bank | d g s |
| screenbias | cells/screenbias.spice, with estimated wire loads on pbias and nbias | vdd vss col0 .. col15 t0 .. t5 r0 r1 r2 |
| sb_trim_reg | rtl/sb_trim_reg.sv | clk rst_n we d[8:0] q[8:0], q[5:0] to t0 .. t5 and q[8:6] to r0 .. r2 |
| sb_model | model/sb_model.va, Verilog-A, one column sink | col vss t0 .. t5 r0 r1 r2 |

## Results

Every figure below is from the CI run of commit 6861451 (`.ci/run` on a clean clone with an empty HOME,
30 min 14 s on 8 cores), with sb_core and sb_dac extracted from their layouts and sb_ref simulated as a
schematic, unless a row says otherwise. signoff labels these rows "met on the schematic", because
sb_ref is not drawn yet. Current figures are after trim and mismatch figures before it. The corners
are tt (1.2 V, 27 C), ss_1v08_m20c (ss MOS, wcs passives, 1.08 V, -20 C) and ff_1v32_85c (ff MOS,
bcs passives, 1.32 V, 85 C), and four MOS against rppd crossings at 1.2 V and 27 C (ss with bcs, ff
with wcs, sf with bcs, ff with typical rppd), which run every row that names no corners. The
datasheet (doc/datasheet.rst) gives every row at every corner.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| function_tt: recovery at tt | at most 150 ns | 105.7 ns | tt | extracted core and DAC |
| recovery | at most 150 ns | 108.5 ns (104.1 to 107.8 at the other six corners) | ss_1v08_m20c | extracted core and DAC |
| recovery_fast (stretch) | at most 100 ns | 108.5 ns, missed at all seven corners | ss_1v08_m20c | extracted core and DAC |
| matching, before trim | at most 0.5% | 0.263% (0.574% pooled over all 160 sinks) | tt, ten samples | extracted core and DAC |
| bank_mean_spread (stretch, own) | at most 0.4% | 0.568%, missed | tt, ten samples | extracted core and DAC |
| rout | at most 5% | 1.75% | ss_1v08_m20c | extracted core and DAC |
| trim_low | at most 3.75 uA | 3.607 uA | ss, ten samples at each corner | extracted core and DAC |
| trim_high | at least 6.25 uA | 6.594 uA | tt | extracted core and DAC |
| trim_lsb | at most 1.2% | 1.086% | ss | extracted core and DAC |
| trim_monotonic | at least 0% | 0.864% | tt | extracted core and DAC |
| trim_mean, after trim | at most 1.5% | 0.450% | ff | extracted core and DAC |
| trim rows at the four crossings (own, three samples each) | as above | 3.680 uA, 6.370 uA, 1.040%, 0.854%, 0.473% | ff with typical rppd, sf with bcs, ff with typical rppd, ff with wcs (twice) | extracted core and DAC |
| phase_margin | at least 55 deg | 69.6 deg | ff_1v32_85c | extracted core and DAC |
| ref_loops_pm | at least 45 deg | 57.3 deg (Vgs loop, setting 0) | ss_1v08_m20c | schematic of sb_ref |
| dac_loop_pm | at least 45 deg | 68.6 deg (setting 7) | ff_1v32_85c | extracted core and DAC |
| buffer_loop_pm (own): the replica filter's precharge buffer | at least 45 deg | 88.5 deg | ff_rwcs_27c | extracted core and DAC |
| startup, 1 us and 1 ms ramps to 1.2 V | at most 5 us | 2.62 us (0 on the 1 ms ramp) | ss MOS, wcs passives, -20 C, ramp to 1.2 V | extracted core and DAC |
| startup_mismatch (own), 1 us ramp to 1.2 V | at most 5 us | 2.92 us | ss MOS, wcs passives, -20 C, ramp to 1.2 V; ten samples at each of tt, ss_1v08_m20c and ff_1v32_85c | extracted core and DAC |
| startup_word (own): tester's word on the pins from power-up, 1 us ramp to 1.2 V | at most 5 us | 2.63 us (1.40 to 2.48 elsewhere; 2.48 us at ss_rbcs_27c, setting 1) | ss MOS, wcs passives, -20 C, ramp to 1.2 V | extracted core and DAC |
| startup_word_written (own): tester's word written over the reset word at 1.3 us | at most 5 us | 2.63 us (2.53 us at ss_rbcs_27c) | ss MOS, wcs passives, -20 C, ramp to 1.2 V | extracted core and DAC |
| startup_word_setting0 (own): code trimmed in setting 0, held | at most 5 us | 3.26 us | ss MOS, wcs passives, -20 C, ramp to 1.2 V; four corners | extracted core and DAC |
| startup_word_setting0_written (own): setting 0 written at 1.3 us | at most 5 us | 12.1 us, missed and open (4.54 us at most at the other three corners) | ff_1v32_85c; four corners | extracted core and DAC |
| power | at most 250 uA | 220.4 uA | tt | extracted core and DAC |
| supply_rejection (own): worst sink current per volt of vdd, 1 kHz to 10 MHz | at most 20 %/V | 7.29 %/V (7.01 to 7.16 elsewhere), near 5 MHz | ss_1v08_m20c | extracted core and DAC |
| line_noise (own): gate line, 10 kHz to 10 MHz | at most 50 uV rms | 37.3 uV (28.1 to 32.9 elsewhere) | ff_1v32_85c | extracted core and DAC |
| ota_offset (own) | at most 0.34 mV sigma | 0.268 mV | tt, ten samples | schematic OTA in its block bench |
| model | at most 2% | 0.515% (0.289% at tt) | ss_rbcs_27c | model against the macro |
| logic_bench, logic_reset | 0 | 0 failures of 36 checks, 0 unknown outputs | tt | RTL with the model, Icarus |
| function_register (own) | at most 2.5% | 0.284% (written code 40, setting 6) | tt | macro, register under d_cosim |
| register_recovery (own) | at most 150 ns | 86.2 ns | tt | macro, register under d_cosim |
| flow_setup, flow_hold | at least 0 ns | 5.315 ns, 0.106 ns | slow and fast Liberty, 5% derate | routed register |
| flow_route | 0 | 0 violations | | routed register |
| core_rout (`signoff run signoff/sb_core.toml`) | at most 5% | 1.77% | ss_1v08_m20c | extracted core alone |
| dac_lsb (`signoff run signoff/sb_dac.toml`) | at most 1.2% | 1.04% | ss_1v08_m20c | extracted DAC fed by sb_ref |

The drawn blocks' two configurations end in SIGNOFF PASS, and the macro's in SIGNOFF OPEN, because
the own row startup_word_setting0_written is missed at ff_1v32_85c and stands in the open list: there
the write of setting 0 switches the range capacitor onto the reference while it is already running,
and the replica goes live before the reference has recovered (see "Start-up at the low range
settings" in doc/notes/). The drawn core and DAC
pass DRC with zero errors and LVS, and our own script finds no LU.b or wide-line spacing violation
on either (`make rules`). The
core's extracted wiring is 0.97 fF on each column and 603 fF on the gate line, of which 323 fF is the
gate area of the sinks and the OTA's input pair that the extraction counts on the net. The sink's own
devices add about 22 fF on each column, so the drain side is above the 10 fF budget of the plan, while
the recovery row holds with 41 ns to spare. The supply moves every sink by at most 7.3% per volt, so
10 mV of ripple moves every column by less than 0.08%, and the gate line's noise of 37 uV rms at worst
is 0.027% of every column current, correlated, against 2.15 nA rms (0.043%) that each column's own
sink adds on its own. `make crossings` on commit 88fbc62, whose circuits and benches are those of the
CI run, met the five trim rows at all fifteen MOS against rppd pairs, started the tester's word held
and written within 3.26 us at every pair, and met every binding row of its benches at both
crossings of supply and temperature, supply_rejection and line_noise among them, while the open
row startup_word_setting0_written misses at fast MOS and 85 C as it does in CI (see "Corner
crossings" in doc/). After the trim at 27 C the bank mean moves from about +6% at -20 C to
about -9% at 85 C (`make drift`, in the datasheet); no row bounds it.

The open list, `signoff/pending`, which CI prints at the end of its run, holds six items: the
64-column bank (review_U4), the loop breaks of an extracted reference (review_U5), restart after a
supply interruption, a brown-out and a trim write (review_E1_E3), the configurations of the drawn
reference and the assembled macro, whose locked limits files are copied but not yet included
(sb_ref_config, macro_config), and the own row startup_word_setting0_written, the one row of this
build that is missed.

## Sign-off and tools

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus
Verilog (iverilog and vvp, with ngspice's ivlng bridge), Yosys, OpenROAD with the ORFS flow under
`FLOW_HOME` (default /opt/orfs/flow), KLayout with the IHP PCells, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3.11 with venv (numpy, scipy, pytest, matplotlib and klayout come from PyPI), GNU
make and patch, and `signoff`, the project's sign-off command. `signoff run` runs every bench at
every corner, checks the drawn blocks' DRC and LVS, and holds each figure to the specification. Only
its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is
on the open list, `signoff/pending`.

On a fresh machine, from the project's root:

```
make test         # the measurement tests (the README's test command)
make model        # build/model/sb_model.osdi from model/sb_model.va
make layout       # build/gds/sb_core.gds and build/gds/sb_dac.gds
make rules        # our own measure of LU.b and the wide-line spacing rules on both layouts
make typical      # the macro at the typical corner, every bench, every figure printed
make core         # the drawn core's own configuration: DRC, LVS, extraction, core_rout
make logic        # the register around the model, and its Icarus reset test
make flow         # the kit's OpenROAD flow on the register, with its slack and violations
```

`.ci/run` builds the Python environment and the model, checks the generated DAC netlist against its
script, draws both blocks, runs `make test` and `make rules`, and then `signoff run` on each
configuration in `signoff/`. The drawn blocks' configurations (sb_core, sb_dac) take a few minutes and
start beside the macro's with one core each, while the macro's keeps every core. The log prints each
configuration's wall time. One bench at one corner runs with, for example, `make bank
CORNER=ss_1v08_m20c` (also `make supply`, `make linenoise` and `make startupword`, which runs the
tester's word and setting 0 at that corner). Runs too long for CI are make
targets: `make crossings` (the trim rows at fifteen MOS and rppd corners, and every block at the
crossings of supply and temperature, recorded in "Corner crossings" in doc/), `make refrange` (the
reference at every setting and corner pair), `make drift` (the bank mean over temperature and supply
after the trim at 27 C, in the datasheet) and `make rail` (the schematic bank on the drawn vss rail's
computed resistance, in "Drawn core" in doc/). `build/venv/bin/python doc/plots.py RUN DRIFT NAME
BEFORE BEFORE_NAME` redraws the datasheet's plots and figure tables from the records of a sign-off
run, with the supply and noise curves of an earlier run (BEFORE) beside them.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the script that types out the DAC |
| model/ | the Verilog-A model of one column sink |
| rtl/ | the trim register |
| flow/ | the ORFS design configuration of the trim register |
| layout/ | the KLayout scripts that draw sb_core and sb_dac, and the one that draws their pictures |
| benches/ | ngspice decks, the trim search sourced by the bank and rout decks, the post-processing entry point, and the command benches (trim, refloop, bufloop, model, logic, register, flow, drift) |
| measure/ | the measurements (settling, start-up, spread, loop gain, trim routine, netlist probes, capacitance, kit rules, model fit, register readings) |
| tests/ | pytest tests of the measurements and of the sink's Rout and Gm expressions, the register's Icarus reset test in tests/rtl/, planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits, the open list, and the crossing configurations that CI does not run |
| doc/ | the datasheet and its plot script, the design review, the measurements, block benches, both layouts, the model, the trim register, corner crossings and notes on design failures met |
