Model fit
=========

First fit
---------

The first fit is the plain one: Iu by least squares over the DAC bench's codes at each temperature,
the range factors as ratios at code 32, and vrep and rout from a straight line through the sink
bench's column sweep. It met the model row (2%) at every corner it was run at, so no other form was
tried.

.. list-table::
   :header-rows: 1

   * - corner
     - err_pct
     - over the codes
     - over the settings
   * - tt
     - 0.327
     - 0.327 (code 0)
     - 0.278 (setting 0)
   * - ss_1v08_m20c
     - 0.379
     - 0.379 (code 63)
     - 0.327 (setting 7)
   * - ff_1v32_85c
     - 0.432
     - 0.432 (code 0)
     - 0.413 (setting 0)
   * - ss_rbcs_27c
     - 0.557
     - 0.557 (code 63)
     - 0.514 (setting 7)
   * - ff_rwcs_27c
     - 0.461
     - 0.461 (code 0)
     - 0.423 (setting 0)
   * - sf_rbcs_27c
     - 0.482
     - 0.482 (code 63)
     - 0.450 (setting 7)
   * - ff_rtyp_27c
     - 0.386
     - 0.386 (code 0)
     - 0.348 (setting 0)

The first runs read all 64 codes in the DAC bench at the corner's temperature. Reading every ninth
code instead moved err_pct by less than 0.001% at tt, ss_1v08_m20c and ff_1v32_85c.

Where the error comes from
--------------------------

The error grows toward the ends of the code range and the extreme settings, with opposite signs at
the two ends. The model holds vrep fixed, but the replica's drain voltage follows the current (0.424 V
at code 0, 0.472 V at code 32 and 0.511 V at code 63 at tt), so a sink's distance from the replica
voltage is misjudged by up to about 45 mV at the ends. The DAC itself is linear to within 0.03% of
the least-squares line at tt, so it adds little.

A vrep that tracks the current would remove most of what is left, but it is not in the equation, and
the row is met with a margin of more than three.
