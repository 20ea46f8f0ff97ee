* sb_ota: two-stage Miller OTA that holds the column gate line at the replica gate voltage

.subckt sb_ota vdd vss nbias inp inn out

* input pair
* wide for weak inversion, so the tail stays saturated at ss and -20 C, and 160 um2 for offset
xm1 d1 inn tail vss sg13_lv_nmos w=80u l=2u ng=8
xm2 n1 inp tail vss sg13_lv_nmos w=80u l=2u ng=8

* mirror load
* long at W/L 8, so gm3 stays low and the load adds about 0.3 mV of offset
xm3 d1 d1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm4 n1 d1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* tail
* 4x the reference diode for 10 uA
* The mirrors keep the 4 um fingers of the reference diode, because 8 um fingers gave about
* a quarter more current than the ratio.
xm5 tail nbias vss vss sg13_lv_nmos w=16u l=2u ng=4

* output stage
* gm6 of about 1.2 mS for the line, width set so n1 sits at the load Vsg
xm6 out n1 vdd vdd sg13_lv_pmos w=148u l=1u ng=37
* 32x the reference diode, about 88 uA at the line voltage
xm7 out nbias vss vss sg13_lv_nmos w=128u l=2u ng=32

* compensation
* 2.1 kohm is about 2.5/gm6, which moves the zero into the left half plane near p2
xrz n1 cz vss rppd w=1u l=8u b=0
* 15 pF puts the UGF near 1.4 MHz, bottom plate on the line
xcc cz out cap_cmim w=100u l=100u

.ends sb_ota
