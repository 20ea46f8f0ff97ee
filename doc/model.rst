Model
=====

The Verilog-A model (model/sb_model.va, module sb_model) gives the current of one column sink from
the trim code, the range setting, the column voltage and the temperature:

.. code-block:: text

   I = (72 + code) x Iu(T) x k_range x (1 + (Vcol - vrep) / (rout x i0))
   Iu(T) = iu27 x (1 + tc1 x (T - 27 C) + tc2 x (T - 27 C)^2)

The 72 fixed units and the code are the DAC's units, Iu(T) is the unit current that sb_ref sets, and
k_range scales it for the range setting k = 4 r2 + 2 r1 + r0. The last factor is the sink's output
resistance, normalised to i0 = 5 uA. A pin counts as high above vlogic, which is half the corner's
supply. The model is continuous in every pin voltage except at vlogic, and it contains no events, so
OpenVAF compiles it for ngspice as it stands (``make model``). Its ports are col, vss, t0 .. t5 and
r0 .. r2, the current flows from col to vss, and an instance looks like this:

.. code-block:: text

   .model sb_column sb_model iu27=49.02n tc1=-1.424m tc2=-2.316u k0=0.7141 ... vrep=0.464 rout=6.04meg vlogic=0.6
   nsink col 0 t0 t1 t2 t3 t4 t5 r0 r1 r2 sb_column

Parameters
----------

Every parameter comes from a block bench at the corner where the model is used. The model bench
(``benches/model.py``) runs them, writes the card to sb_model.mod in its run folder and prints each
parameter as a figure.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - from
     - tt
   * - iu27
     - unit current at 27 C, setting 4
     - DAC bench at 27 C
     - 49.02 nA
   * - tc1, tc2
     - temperature coefficients of Iu
     - DAC bench at -20, 27 and 85 C
     - -1424 ppm/C, -2.32 ppm/C^2
   * - k0 .. k7
     - range factors against setting 4 (k4 = 1)
     - DAC bench at each setting, code 32
     - 0.7141 to 1.2873
   * - vrep
     - column voltage at which a sink carries the replica's current
     - sink bench
     - 0.464 V
   * - rout
     - sink output resistance at i0
     - sink bench
     - 6.04 Mohm
   * - i0
     - normalising current of rout
     - fixed
     - 5 uA
   * - vlogic
     - pin threshold
     - half the supply
     - 0.6 V

The DAC bench is sb_ref feeding sb_dac into a diode-connected sb_sink, as in the dacsweep bench, at
the corner's process and supply. At each of -20, 27 and 85 C it reads every ninth code (0, 9 .. 63),
and Iu is the least-squares slope of I = (72 + code) Iu through the origin. The quadratic through the
three values gives iu27, tc1 and tc2. At the corner's own temperature the bench holds code 32 and
steps the range code, and each k is the current at its setting over the current at setting 4. The
reference's and the DAC's own errors are therefore inside Iu and k.

The sink bench is the extracted sb_core alone, because the sinks sit inside it and cannot be probed
in the macro. Its replica is fed 5 uA through a PMOS mirror with the feed current measured, the OTA is
biased from a 2.5 uA diode as sb_ref biases it, and every column is swept from 0.45 to 0.9 V through
1 kohm. A straight line through the column currents over the replica current, against the column
voltage, gives rout from its slope and vrep where it crosses 1. So vrep includes the OTA's offset and
any systematic difference between the replica and the sinks. It lies within 41 mV of the replica's
own drain voltage at every corner run (printed as vrep_replica_v).

Comparison with the transistors
-------------------------------

The bench then simulates the macro (cells/screenbias.spice with the extracted sb_core and the
schematic sb_ref and sb_dac) beside three model instances, in one DC sweep of all 64 codes at
setting 4 and one of the eight settings at code 32. The code and the range bits come from B-sources
through 1 kohm, as in dacsweep. Columns 0 to 4 are held at 0.45 V, columns 5 to 10 at 0.675 V and
columns 11 to 15 at 0.9 V, each through 1 kohm, and each model instance sits behind its own 1 kohm at
one of those voltages. At DC the sinks share only the gate line, which the OTA holds, so one sweep
covers the three column voltages. err_pct is the largest |model - transistor| / transistor over every
code, setting and sink. The bench also prints it for the codes (err_code_pct, with the code in
err_code_at) and for the settings (err_range_pct, err_range_at).

The figures below are the model against the macro with the extracted core, run with
``signoff sim signoff/screenbias.toml model --corner C``. The row allows 2%.

.. list-table::
   :header-rows: 1

   * - corner
     - err_pct
     - worst at
     - iu27 (nA)
     - tc1 (ppm/C)
     - k0
     - k7
     - vrep (V)
     - rout (Mohm)
     - CPU (s)
   * - tt
     - 0.327
     - code 0
     - 49.02
     - -1424
     - 0.7141
     - 1.2873
     - 0.464
     - 6.04
     - 112
   * - ss_1v08_m20c
     - 0.379
     - code 63
     - 49.20
     - -1306
     - 0.7278
     - 1.2546
     - 0.532
     - 5.15
     - 191
   * - ff_1v32_85c
     - 0.432
     - code 0
     - 49.10
     - -1556
     - 0.6927
     - 1.3217
     - 0.402
     - 6.84
     - 73
   * - ss_rbcs_27c
     - 0.557
     - code 63
     - 63.91
     - -999
     - 0.7168
     - 1.2684
     - 0.518
     - 5.35
     - 148
   * - ff_rwcs_27c
     - 0.461
     - code 0
     - 37.31
     - -1989
     - 0.7106
     - 1.2926
     - 0.410
     - 6.81
     - 113
   * - sf_rbcs_27c
     - 0.482
     - code 63
     - 60.29
     - -1103
     - 0.7148
     - 1.2840
     - 0.491
     - 5.68
     - 74
   * - ff_rtyp_27c
     - 0.386
     - code 0
     - 42.46
     - -1789
     - 0.7098
     - 1.2935
     - 0.410
     - 6.81
     - 98

The row is met at all seven corners of signoff/screenbias.toml. The CPU time is that of ngspice and
OpenVAF for one corner on one thread. It is spent almost entirely on the macro's sweeps, because
Newton fails at most code changes and falls back to gmin stepping (see
:doc:`notes/model_bench_runtime`).

The error is largest at the ends of the code range and at the extreme settings. There the replica
voltage has moved furthest from vrep (0.424 to 0.511 V over the codes at tt), and the model keeps
vrep fixed. At tt a sink at 0.675 V reads 0.33% above the model at code 0, and sinks at 0.45 and
0.9 V read 0.26% and 0.30% below it at code 63. The history of the fit is in :doc:`notes/model_fit`.

Planted fault
-------------

tests/faults/swapped_dac_bits.patch wires the macro's t3 and t4 to each other's bit inputs of sb_dac,
so the 8-unit and 16-unit groups follow each other's code bits. Code 32 and the range settings are
untouched, so the untrimmed current and the fitted parameters do not change. The comparison catches
it at code 16, where the macro gives 80 units against the model's 88. On a patched scratch copy at tt,
err_pct reads 9.90% (err_code_at = 16), against 0.33% on the clean macro.
