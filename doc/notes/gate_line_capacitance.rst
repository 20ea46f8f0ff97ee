Gate-line capacitance of the drawn bank
=======================================

The first drawing of the bank joined the three gates of each sink with poly straps that ran from
each device to a Metal2 riser at the left edge of its slot. The extraction gave 561 fF on vg,
against the budget of 0.5 pF of routing on the gate line.

Poly over the field costs 87 aF/um2 and 45 aF/um of edge in the kit's extraction, about five times
Metal2. The straps added some 35 um2 of poly and 120 um of edge in every slot.

The straps are now 1.4 um long and sit on the slot's centre line, where they bridge the two fingers
of each device. The riser moved to the centre line as well and carries the gate between the three
devices on Metal2. The extracted vg fell to 493 fF. Of that figure, 283 fF is the area of the gate
channels themselves, which Magic adds to a net's wiring because its poly layers include the
transistor layers. The line's own load is about 23 pF of sink gates (cline_pf of the otablock bench at tt), so the difference does not show in the
loop or the recovery.
