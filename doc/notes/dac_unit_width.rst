DAC unit width
==============

The first DAC unit was three 0.5/10 um PMOS in series. Its sigma came out at 0.69% against the 0.5%
budget, because the kit draws a width error of 4 nm per instance that does not shrink with area. At
0.5 um that alone is 0.8% per device.

A unit of three 2/10 um devices gave 0.41% (ten seeds of 200 units, in a scratch run that is not
kept), but its 11000 um2 of gate made the DAC's gate line far too slow at start-up (see
:doc:`startup_gate_line`). With the gate line buffered, the unit went back to three 0.5/10 um devices
at 0.64%. The budget was reset from 0.5% to 0.8% on the carry itself: the 31 to 32 step has a sigma
of sqrt(63) times the unit's, which at 0.8% and Iu of 49 nA is 0.062% of 5.0 uA, so a nominal step of
1.0% sits three sigma inside the 1.2% limit. The CI trim bench, ten samples at each of three
corners, gives a largest step of 1.114% and a smallest of 0.899%.
