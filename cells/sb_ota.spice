* sb_ota: two-stage Miller OTA that holds the column gate line at the replica gate voltage

.subckt sb_ota vdd vss nbias inp inn out

* input pair
* 640 um2 each, 0.22 mV of the 0.27 mV offset sigma, W/L 40 for weak inversion and the most gm per uA
xm1 f1 inn tail vss sg13_lv_nmos w=160u l=4u ng=16
xm2 f2 inp tail vss sg13_lv_nmos w=160u l=4u ng=16

* tail
* 8x the reference diode for 20 uA
xm5 tail nbias vss vss sg13_lv_nmos w=32u l=2u ng=8

* folded cascode
* The pair folds into PMOS sources and down into an NMOS mirror, so n1 sits a Vgs above vss
* and both pair drains move with vdd together. A mirror load on vdd would leave one drain on
* vdd and one on vss, and the lv NMOS's Early voltage of about 1.5 V would turn that into offset.
* 15 uA sources, long for a low gm against the pair's noise
xm3 f1 pd vdd vdd sg13_lv_pmos w=32u l=8u ng=2
xm4 f2 pd vdd vdd sg13_lv_pmos w=32u l=8u ng=2
xm3c d1 pc f1 vdd sg13_lv_pmos w=16u l=1u ng=2
xm4c n1 pc f2 vdd sg13_lv_pmos w=16u l=1u ng=2
* 20 kohm under each mirror device cuts its gm by about 4, and with it the mirror's share of
* offset and noise, while d1 stays near n1 for a small systematic offset
xm8 d1 d1 e1 vss sg13_lv_nmos w=9u l=4u ng=1
xm9 n1 d1 e2 vss sg13_lv_nmos w=9u l=4u ng=1
* Each 77 um is drawn bent, in six stripes. LVS and the model take the PCell's stripe length,
* bends and spacing, and 11.345 um is the nearest stripe to 77 um in all (77.01 um).
xre1 e1 vss vss rppd w=1u l=11.345u b=5 ps=0.7u
xre2 e2 vss vss rppd w=1u l=11.345u b=5 ps=0.7u

* output stage
* NMOS driver, so the line is held to vss above the loop bandwidth and not to vdd
xm6 out n1 vss vss sg13_lv_nmos w=24u l=1u ng=4
* 110 uA source, long for its output resistance, which is the main path from vdd to the line
xm7 out pg vdd vdd sg13_lv_pmos w=112u l=4u ng=14

* bias
* 15 uA diode, 1:7.5 to the output source and about 1:1 to the folding sources. Its current
* sets how fast pd and its 8 pF of gates settle at start-up.
xm10 pd nbias vss vss sg13_lv_nmos w=27u l=4u ng=3
xm11 pd pd vdd vdd sg13_lv_pmos w=15u l=4u ng=2
* 1 Mohm and 5 pF to vdd, 32 kHz, so the diode's noise is not copied 25 times onto the line.
* rhigh, because a resistor's body capacitance ties its node to vss and rppd has five times more.
* 340 um drawn bent in twelve stripes, given as the PCell's stripe length (339.99 um in all)
xrf pd pg vss rhigh w=0.5u l=27.235u b=11 ps=0.7u
xcf pg vdd cap_cmim w=58u l=58u
* start-up bypass of that filter, or the output source waits 5 us for its gate
* The switch holds pg on pd until byp (2 Mohm and 2.5 pF from vdd) passes the inverter's
* threshold, 3 to 4 us after the supply. At the operating point byp sits at vdd, so it is open.
xsw_pg pg hold pd vss sg13_lv_nmos w=2u l=0.5u ng=1
xinv_n hold byp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xinv_p hold byp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* 676 um drawn bent in 22 stripes, given as the PCell's stripe length (676.01 um in all)
xr_byp vdd byp vss rhigh w=0.5u l=29.585u b=21 ps=0.7u
xc_byp byp vss cap_cmim w=41u l=41u
* folding cascode bias, about 2.5 uA
xm12 pc nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xm13 pc pc vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* compensation
* 0.5 kohm against the zero gm6/Cc
xrz n1 cz vss rppd w=1u l=2u b=0
* 30 pF puts the UGF near 1.2 MHz and the loop's own noise near 25 uV rms
xcc cz out cap_cmim w=141u l=141u

.ends sb_ota
