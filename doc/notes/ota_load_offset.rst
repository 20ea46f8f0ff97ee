OTA offset from the mirror load
===============================

The first OTA had an 8/1 um PMOS mirror load and gave 0.91 mV offset sigma over ten fixed seeds at
tt, against a 0.8 mV budget. The load's Vt mismatch reaches the input scaled by gm3/gm1, and a short
load at that width runs at a high gm/I.

The load is now 16/2 um (W/L 8 and four times the area). gm3/gm1 falls to about 0.48 and the
offset sigma is 0.67 mV over the same seeds. Ten samples only bound sigma to roughly 0.46 to 1.2 mV,
so the trim budget counts the OTA offset at 0.8 mV.

The bench also needs a ``.nodeset`` of 0.45 V on the gate line. Without it the tt operating point
meets a singular matrix before gmin stepping recovers it.
