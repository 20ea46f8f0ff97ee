* sb_sink: column sink, saturated M1 on a triode M2 with the gates tied

.subckt sb_sink d g s
* wide and short to sit in weak inversion, so gm1 ro2 is as large as the current allows
xm1 d g x s sg13_lv_nmos w=16u l=2u ng=2
* M2 sets the current and its mismatch, so it gets the area: two 8/10 halves in series
* because the models stop at 10 um of length
xm2a x g y s sg13_lv_nmos w=8u l=10u ng=2
xm2b y g s s sg13_lv_nmos w=8u l=10u ng=2
.ends sb_sink
