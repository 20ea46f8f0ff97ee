Trim routine: choosing the coarse range
=======================================

The first trim routine moved the coarse range only where the interpolated code fell outside 0 to
63. At the crossed corners (27 C, 1.2 V, trim bench with two samples each) the code-32 current was
30% high or 24% low, and the DAC still reached 5.0 uA in the nominal range, at code 5 and code 61.
The routine kept that range, so the trim worked but the range rows failed there. With ss MOS and bcs
rppd, code 0 gave 4.68 uA (limit 3.75 uA) and the largest step 1.34% (limit 1.2%). With ff MOS and
wcs rppd, code 63 gave 5.09 uA (limit 6.25 uA).

The routine now keeps the nominal range only while its interpolated code lies between 16 and 47.
Otherwise it reads the range that moves the current the right way (r1 where the current is high, r0
where it is low) and takes the range whose code lies nearer 32. At the crossed corners it then
chooses r1 and r0, with codes 28 and 29, and all five trim rows are met. This costs a tester two
more readings on such parts.

The two range pins were later replaced by a 3-bit range code with eight settings about 1.088 apart,
and the routine now picks the setting whose window holds the part (see
:doc:`reference_range_code` and "Measurements", section "Trim").
