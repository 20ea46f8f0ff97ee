N-well notches at the edge of the DAC array
===========================================

The first drawing of the DAC array failed DRC with 26 errors of NW.b (N-well space or notch of the
same net, 0.62 um), all along the lower and upper edges of the array.

Cause
-----

The array's own N-well rectangle ended at the outer edge of the dummy rows' poly. Each PMOS PCell
draws its own N-well 0.31 um beyond its active area, which reached about 0.13 um past that
rectangle under every unit of the outer rows. The gaps between neighbouring units' wells then
formed notches far narrower than 0.62 um.

Fix
---

The array's N-well now extends 0.5 um beyond the outer poly on both edges, so it covers every
PCell's well and the edge is one straight line. DRC is clean.
