Spread of the untrimmed bank mean
=================================

The stretch row bank_mean_spread asks that the untrimmed bank mean (code 32, setting 4) vary by at
most 0.4% (sigma over mean) between instances. It is missed.

.. list-table::
   :header-rows: 1

   * - run
     - bank means (uA)
     - sigma over mean
   * - CI sign-off, match bench, tt, ten samples
     - 5.081 to 5.203
     - 0.854%
   * - ``make crossings``, ss at 1.32 V and -20 C, ten samples
     - 5.397 to 5.529
     - 0.88%
   * - ``make crossings``, ff at 1.08 V and 85 C, ten samples
     - 4.556 to 4.680
     - 0.91%

Cause
-----

Everything that sets the current of the whole bank moves all 16 columns together, so it never shows
in the per-bank sigma of the matching row (0.144 to 0.289% in the same CI run). From figures we
already had, the main parts are the OTA's input offset (0.67 mV sigma over ten seeds in the first
cut's otablock runs, times the sink's Gm/I of 7.1 per V, about 0.48%) and I_p of the reference (0.43%
over 40 seeds in refblock runs). The replica sink adds about as much as one column (0.2 to 0.3%), and
the DAC's 50-unit reference against 104 output units about 0.1%. Together they give about 0.7%,
which is short of the 0.85% measured. Ten samples bound a sigma only to within about a quarter, so
we do not read more into the difference.

Pooled over the 160 sinks of the CI match run, sigma is 0.835%. The matching row keeps the per-bank
figure, which is the column pattern that a sensor sees and that a global trim cannot remove.

Consequence and fix
-------------------

The tester's trim removes the shift of each instance. After trim the bank mean lies within 0.46% of
5.0 uA in every CI sample (trim_mean), so the spread costs trim range, not accuracy. Meeting 0.4%
before trim would need the OTA offset near 0.3 mV and I_p near 0.25%, about four times the input-pair
area and three times the Vgs device and mirror area of sb_ref. We have not made that change, because
the row is a stretch row and the area would also load the gate line and the reference loop.
