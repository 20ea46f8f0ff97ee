Reference: mismatch of the Vgs device bias
==========================================

In the first Vgs/rppd stage the beta multiplier supplied the whole bias of the Vgs device, and the
mismatch of that copy alone gave 0.9% sigma on I_p (ten fixed seeds at tt), against a 0.5% budget.

The Vgs device now takes most of its bias from a PMOS copy of its own loop current, and only a small
seed current from the beta multiplier. I_p sigma is 0.49% over seeds 1 to 10 and 0.40% over 100
seeds (refblock loads). The copy makes a local positive loop, so the Vgs loop is conditionally stable.
The refloop bench holds the gain of the Vgs path at 10.8 dB or more and the loop's phase margin at
57 degrees or more at every range setting (see :doc:`reference_range_code`).

Making the beta multiplier short for a fast start raised the mismatch of the nbias current to 3.2%.
nbias only sets the OTA's bias currents, and the OTA's offset and loop figures hold over a 1.75 to
3.25 uA bias range, so this was accepted.
