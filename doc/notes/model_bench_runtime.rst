Model bench: Newton fails at code changes
=========================================

A plain DC sweep of the code, as dacsweep does it, is slow on the macro. At tt Newton failed at 37
of the 64 code changes and fell back to gmin stepping, and the sweep took 36142 iterations at 3.5 ms
each (143 s). A code change where Newton converges takes 10 to 25 iterations. On sb_ref with sb_dac
and a diode sink it failed at 17 of 64. A plain op on the macro costs about 900 iterations, with or
without the trim bench's nodesets, so an op per code is no cheaper. The first version of the bench,
already with the itl2 setting below, took 195 s of CPU at tt and 311 s at ss_1v08_m20c.

We narrowed it down in scratch runs. The failures stay with the DAC's line and pbias held by ideal
sources, so neither loop causes them. They go away when the 72 fixed units are replaced by an ideal
current source. A single stack of three 36/10 um PMOS (72 fingers) into the diode sink, with the
bit drivers and one switched unit beside it, already fails its op. One device instead of the stack,
short devices, or each device in its own well all converge in 20 to 80 iterations. So Newton fails
on the long PMOS stacks that share the vdd well, whenever they carry a few uA. A shunt of 1 nS on
every node also cures it, but that shifts a 49 nA unit by several percent and was not used.

Neither smaller code steps nor a Gray-code order helped. Blending the bits over 20 steps per code
still failed at one step in twenty, and Gray order failed at 40 of 64 codes. Tolerances (reltol up
to 1e-2, abstol, vntol), pivtol, pivrel, gminfactor, bypass and a transient with stepped codes did
not help either, and the transient stopped on a time step too small at ss_1v08_m20c.

What the bench does now:

- ``.options itl2=12``: a failing point reaches gmin stepping after 12 iterations instead of 50.
  The 64-code sweep of the macro at tt took 73 s instead of 143 s. Shorter limits were slower
  again (16 codes took 110 s at itl2=6 and 17.5 s at itl2=12).
- ``.options klu``: equal at tt, and 174 s against 266 s for the comparison at ss_1v08_m20c.
- The three column voltages are held on three groups of columns in one sweep, because the sinks share
  only the OTA-held gate line at DC.
- The DAC bench reads every ninth code at each temperature instead of all 64.

The CPU time of each corner is listed in :doc:`../model`.
