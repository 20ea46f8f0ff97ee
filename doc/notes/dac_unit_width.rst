DAC unit width
==============

The first DAC unit was three 0.5/10 um PMOS in series. Its sigma came out at 0.69% against the 0.5%
budget, because the kit draws a width error of 4 nm per instance that does not shrink with area,
and at 0.5 um that alone is 0.8% per device.

The unit is now three 2/10 um devices in series, which gives 0.41% over ten seeds of 200 units
(a scratch run that is not kept). The mirror input is built from the same 2 um finger, 50 units
wide, so its width error averages out.
