Sink sizing: matching and output resistance
===========================================

The first sink followed the architecture's budget split, with M1 about a quarter of a 100 um2 gate and W1 about
twice W2. It missed two targets.

Matching
--------

A 100 um2 sink with that split gave 0.55% sigma of the column current at tt (three fixed seeds of 64
sinks each, in scratch runs that are not kept), against 0.35% in the budget and 0.5% in the
specification. Turning the mismatch of one device off at a time showed why: M2 alone gave 0.54% and
M1 alone 0.04%. With M1 in weak inversion it follows the gate like a source follower, so the triode
M2 sets the current, and its sensitivity is gm2/I.

The fix gives the area to M2. Its length is capped at 10 um by the models, so M2 is two 8/10 um
halves in series (160 um2), and M1 is 16/2 um. The stack then gave 0.28 to 0.30% in the same runs,
and the match bench gives 0.15 to 0.26% over ten samples at tt.

Output resistance
-----------------

The budget asked for 18 Mohm at a 0.45 V column. No size of this stack reached it with the kit's lv
devices: ro1 stays near 250 kohm even at L1 = 4 um, and gm1 ro2 is about 10. The sink bench gives
3.7 to 4.9 Mohm over the corners, so the current moves by about 1.5% from 0.45 to 0.9 V. The rout
row (5%) is met with margin. The cost shows on the falling edge of the bank bench, where the current
follows the column as it slews for about 90 ns and enters the 1% band only near its end.
