# screenbias

screenbias is a trimmed column-bias macro for the readout of a CMOS image sensor, on IHP SG13G2 with
sg13_lv transistors only. It sinks 5.0 uA from each of 16 column lines and brings every column current
back within 1% in 150 ns after a row select, from 1.08 to 1.32 V and -20 to 85 C. A tester trims the
bank mean to 5.0 uA once, at 27 C, through a 6-bit code.

Each column sink is a saturated NMOS (M1) on a triode NMOS (M2), gates tied to one gate line, which is
the triode-MOS source degeneration of "Resistor, inductor and MOS source degeneration" (section 0216).
The triode device degenerates M1 with little headroom, so the sink keeps a high output resistance at a
0.45 V column and a low Gm/I, which makes its current less sensitive to mismatch and to any kick on
the gate line.

```
            vdd
             |
  +-------------------------+  pbias (I_p)  +----------------------------+  rep
  | sb_ref                  |<--------------| sb_dac                     |--------+
  | beta multiplier, rppd,  |               | 50-unit reference, buffered|        |
  | start-up; Vgs/rppd loop |               | gate line, (72 + code) x Iu|        v
  | with range pins r0 r1   |               | t5..t0                     |  +----------------------+
  +-------------------------+               +----------------------------+  | sb_bank              |
              | nbias          +---------+                   rep            | replica (diode)      |
              +--------------->| sb_ota  | (+) <----------------------------|                      |
                               |         | (-) <--+                         | 16 x sb_sink         |--> col0..col15
                               |     out |--------+--------- vg ----------->| dummies at both ends |
                               +---------+                                  +----------------------+
```

## How it works

The beta multiplier is the master reference. It biases the OTA through nbias, so the OTA's gm and its
rppd nulling resistor track, and it seeds a loop that forces the Vgs of an NMOS across a second rppd.
Vt and rppd rise together at the slow corner, so that Vgs/R current moves by only 1.7% over the three
process corners at 27 C. sb_ref sinks it (I_p, 2.45 uA at tt) from the DAC. Where MOS and resistor
corners cross, the current moves by about 30% instead, and the range pins r0 (+31%) and r1 (-23%)
switch taps on the rppd string to bring it back.

The DAC senses I_p with a 50-unit PMOS stack and drives the gate line of its units through a level
shift and an NMOS follower, so the line settles in about a microsecond at start-up. Each unit is
three 0.5/10 um PMOS in series at about 49 nA. 72 units always feed the output, and six binary
groups of 1 to 32 units are steered to the output or to a dump, so code 0 gives about 3.5 uA and code
63 about 6.6 uA.

The DAC current flows into a diode-connected replica sink in the middle of the bank. A two-stage
Miller OTA with an NMOS input pair copies the replica's gate voltage onto the gate line of the 16
sinks (about 24 pF). Its output stage (about 1.2 mS) drains the charge that the column steps couple
onto the line.

### Ports

| port | kind | range | use |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | every block |
| vss | ground | 0 V | every block and the column return |
| col0 .. col15 | analog | 0.45 to 0.9 V | column line, the drain of one sink |
| t0 .. t5 | digital input | vss or vdd | trim code, t5 is the MSB, code 32 is the untrimmed mid-code |
| r0, r1 | digital input | vss or vdd | coarse range, r0 raises the current by about 31%, r1 lowers it by about 23% |

| block | file | ports |
|---|---|---|
| sb_ref | cells/sb_ref.spice | vdd vss pbias nbias r0 r1 |
| sb_dac | cells/sb_dac.spice, typed out by cells/gen_sb_dac.py | vdd vss pbias t0 t1 t2 t3 t4 t5 iout |
| sb_ota | cells/sb_ota.spice | vdd vss nbias inp inn out |
| sb_sink | cells/sb_sink.spice | d g s |
| sb_bank | cells/sb_bank.spice | col0 .. col15 rep vg vss |
| screenbias | cells/screenbias.spice, with estimated wire loads | vdd vss col0 .. col15 t0 .. t5 r0 r1 |

## Results

Every figure below is from the schematic with the kit's models and estimated wire loads (no block is
drawn yet), from the CI sign-off run `signoff run signoff/screenbias.toml`. Current figures are after
trim and mismatch figures before it. The corners are tt (1.2 V, 27 C), ss_1v08_m20c (ss MOS, wcs
passives, 1.08 V, -20 C) and ff_1v32_85c (ff MOS, bcs passives, 1.32 V, 85 C). Two crossed corners at
1.2 V and 27 C (ss MOS with bcs rppd, ff MOS with wcs rppd) are added for the trim rows and run every
row that names no corners.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| function_tt: recovery at tt | at most 150 ns | 99.99 ns | tt | schematic |
| recovery | at most 150 ns | 125.6 ns (103.7 at ss_1v08_m20c, 102.9 at ff_1v32_85c) | ff MOS with wcs rppd, code 32 | schematic; extracted core not yet drawn |
| recovery_fast (stretch) | at most 100 ns | 125.6 ns, missed | as above | schematic |
| matching, before trim | at most 0.5% | 0.272% | tt, ten samples | schematic |
| rout | at most 5% | 1.74% | ss_1v08_m20c | schematic; extracted core not yet drawn |
| trim_low | at most 3.75 uA | 3.656 uA | ss, ten samples at each corner | schematic |
| trim_high | at least 6.25 uA | 6.596 uA | ff | schematic |
| trim_lsb | at most 1.2% | 1.114% | ss | schematic |
| trim_monotonic | at least 0% | 0.899% | tt | schematic |
| trim_mean, after trim | at most 1.5% | 0.484% | ss | schematic |
| trim rows at the crossed corners (three samples each) | as above | 3.608 uA, 6.586 uA, 1.030%, 0.955%, 0.267% | crossed corners | schematic |
| phase_margin | at least 55 deg | 84.0 deg (UGF 1.77 MHz) | ff_1v32_85c | schematic |
| startup, 1 us and 1 ms ramps | at most 5 us | 2.07 us (0 on the 1 ms ramp) | ss_1v08_m20c | schematic |
| power | at most 250 uA | 150.8 uA | tt | schematic |
| model, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | see the specification | not built | | |

The open items, with their reasons, are in `signoff/pending`.

## Sign-off and tools

The project needs these tools on the machine: ngspice 45 with OSDI, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3.11 with venv (numpy, scipy, pytest and matplotlib come from PyPI), GNU make and
patch, and `signoff`, the project's sign-off command. `signoff run` runs every bench at every corner
and holds each figure to the specification. Only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list, which is the state of this
first cut.

On a fresh machine, from the project's root:

```
make typical      # the macro at the typical corner, every bench, every figure printed
make test         # the measurement tests
```

`.ci/run` builds the Python environment, checks the generated DAC netlist against its script, runs
`make test` and then `signoff run` on each configuration in `signoff/`. One bench at one corner runs
with, for example, `make bank CORNER=ss_1v08_m20c`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the script that types out the DAC |
| benches/ | ngspice decks, the post-processing entry point and the trim bench |
| measure/ | the measurements (settling, start-up, spread, loop gain, trim routine) |
| tests/ | pytest tests of the measurements and of the sink's Rout and Gm expressions; planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | the design review and notes on design failures met |
