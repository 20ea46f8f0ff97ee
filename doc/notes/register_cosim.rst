Trim register under d_cosim: three traps
========================================

The first runs of sb_trim_reg under ngspice's d_cosim (Icarus through ivlng) met three traps. None
was a fault of the register, but each one hid it from the bench.

No time unit
------------

The register had no timescale directive, so Icarus ran in seconds. Every event that ngspice passed
in at a few nanoseconds rounded to time zero, and q never moved: a write of d = 1 left every trim
pin low. The RTL now carries ```timescale 1ns / 1ps``, and the same deck then loaded q on the clock
edge.

Reset from time zero
--------------------

A reset held low from the first instant was not seen. The input was already low when the register's
always block started, so there was no falling edge, and q stayed unknown until the first write. The
benches therefore start with rst_n high and pulse it low (at 20 ns in the logic bench, 10 ns in the
register bench), as a tester does after power-up. The reset test in Icarus covers the power-up case
itself, with rst_n going from unknown to low.

One analysis for each run
-------------------------

An ``op`` followed by a ``tran`` in the same ngspice run hung without using CPU time, as d_cosim
cannot start its Icarus session a second time. The register bench therefore finds its
floating-diffusion levels in a run of its own, with the trim pins held by sources at the code that
the tester writes, and passes the levels to the run through the register, which holds one ``tran``
only.

A missing simulator or simulation file is also reported only as a code-model message (``Instance:
aregister Message: ...``), and ngspice then runs on with q low. Both benches fail on any such line.
