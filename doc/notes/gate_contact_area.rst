Gate contacts below the Metal1 minimum area
===========================================

The first DRC run of sb_core gave 105 errors of M1.d (Metal1 area at least 0.09 um2), one at every
gate contact. The kit's via_stack from GatPoly to Metal1 draws 0.26 x 0.16 um of Metal1, and the
Via1 stacked on it adds only a 0.29 x 0.21 um pad, so the union stays near 0.06 um2.

Each gate contact now gets its own 0.40 x 0.26 um of Metal1. The pad sits on the poly strap at
least 0.33 um beyond the active area, so it keeps its 0.18 um to the source and drain stripes.

The same run gave three Gat.b errors (poly notch under 0.18 um) at the end of M6. M6 has 37
fingers, so its last stripe is a drain at the edge of the device, and the gate contact placed on that
stripe stuck out 0.04 um past the strap. Gate contacts are now placed only on drain stripes that lie
between two fingers.
