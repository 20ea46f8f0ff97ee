OTA supply path and output stage
================================

The first OTA had a PMOS output driver with the Miller capacitor from its gate to the gate line.
Above the loop bandwidth the capacitor ties the driver's gate to its drain, so the driver acts as a
diode from vdd and the line follows vdd up to gm6/Cline, about 8 MHz. The supply bench on the
trimmed macro (tt, extracted core and DAC) read 631 %/V at 2.8 MHz against the 20 %/V of the
supply_rejection row. We went through four OTAs before one held the line to vss, kept its offset
and noise, and recovered as fast as the first one. All figures below are from scratch runs of the
schematic OTA driving 16 schematic sinks, with an ideal 2.5 uA bias diode and a quiet input, at tt
unless a line says otherwise.

Indirect compensation through an NMOS cascode of the first stage kept the PMOS driver a current
source at high frequency and the low-frequency rejection was 6e-5 V/V. The cascode's source is only
1/gm of a 10 uA device, so with 15 pF on it the local loop around the output stage peaked and the
closed loop reached far past 1 MHz. The line noise rose to 237 uV rms. We dropped it.

An NMOS driver holds the line to vss above the loop bandwidth, but with a plain PMOS mirror load the
mirror's diode node follows vdd while the driver's gate sits a Vgs above vss. The lv NMOS pair
device has an Early voltage near 1.5 V (gds 7.9 uS at 11.8 uA and L = 4 um), so the pair turned
the supply into 0.025 V/V of input offset at every frequency below the loop's bandwidth. NMOS
cascodes on the pair fixed that (6e-5 V/V again), but with a common mode of only 0.44 to 0.50 V the
cascodes leave the driver's gate 60 to 80 mV of room at ff and 85 C. The driver then had to run in
strong inversion at 0.8 mS, half the old loop bandwidth times gm6, and the bank bench gave 123 ns of
recovery at tt against the first OTA's 103 ns.

The OTA now folds the NMOS pair into PMOS sources and down into an NMOS mirror, so the driver's gate
can sit where the driver wants it and the pair's drains move with vdd together. Its output impedance
matches the first OTA's (380 ohm at 0.7 MHz, 710 ohm at 3 MHz) and the bank bench gives 106 ns at
tt, 109 ns at ss_1v08_m20c and 108 ns at ff_1v32_85c (schematic). A 36/16 um mirror, sized for its
own offset, put a pole near 5 MHz on half the signal and cost 10 to 17 degrees of margin. The mirror
is 9/4 um on 20 kohm of rppd each, which cuts its gm by about four.

The output source's gate is filtered (1 Mohm, 5 pF to vdd) because its bias diode's noise is copied
25 times onto the line. With rppd as the filter resistor the resistor's body capacitance tied the
gate to vss by 0.012 V/V above 100 kHz. rhigh has a fifth of the squares for the same resistance,
and the coupling fell to 0.004 V/V. The filter then held the source's gate for 5 us at start-up and
the 1 us ramp took 12.1 us to settle at ss_1v08_m20c. A switch now holds the gate on its diode until
a slow RC from vdd passes an inverter's threshold, and the bias diode carries 15 uA instead of
4.4 uA so that its 8 pF of gates settle in about a microsecond. The 1 us ramp settles in 2.11 us at
ss_1v08_m20c (schematic, ten samples at most 2.32 us).
