* loop: OTA loop gain by Tian's double injection between the core's out and vg pins

vsup vdd 0 {vdd}

* trim code 32 and nominal range, each pin through 1k
vhigh high 0 {vdd}
rt5 high t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rr0 r0 0 1k
rr1 r1 0 1k
rr2 high r2 1k

* the macro's blocks and wire loads, as in cells/screenbias.spice, with the loop opened at the OTA output
xref vdd 0 pbias nbias r0 r1 r2 sb_ref
xdac vdd 0 pbias t0 t1 t2 t3 t4 t5 rep dacline dacline sb_dac
xcore vdd 0 nbias rep drive line col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14
+ col15 sb_core
xcpbias_wire pbias 0 cparasitic c=20f
xcnbias_wire nbias 0 cparasitic c=20f

* injection: a series voltage from drive to line, and a current into line
vprobe drive line dc 0 ac 1
iprobe 0 line dc 0 ac 0

* columns, each through 1k
vhold hold 0 0.675
rcol0 hold wire0 1k
vm0 wire0 col0 0
rcol1 hold wire1 1k
vm1 wire1 col1 0
rcol2 hold wire2 1k
vm2 wire2 col2 0
rcol3 hold wire3 1k
vm3 wire3 col3 0
rcol4 hold wire4 1k
vm4 wire4 col4 0
rcol5 hold wire5 1k
vm5 wire5 col5 0
rcol6 hold wire6 1k
vm6 wire6 col6 0
rcol7 hold wire7 1k
vm7 wire7 col7 0
rcol8 hold wire8 1k
vm8 wire8 col8 0
rcol9 hold wire9 1k
vm9 wire9 col9 0
rcol10 hold wire10 1k
vm10 wire10 col10 0
rcol11 hold wire11 1k
vm11 wire11 col11 0
rcol12 hold wire12 1k
vm12 wire12 col12 0
rcol13 hold wire13 1k
vm13 wire13 col13 0
rcol14 hold wire14 1k
vm14 wire14 col14 0
rcol15 hold wire15 1k
vm15 wire15 col15 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
let va_re = real(v(drive))
let va_im = imag(v(drive))
let vb_re = real(v(line))
let vb_im = imag(v(line))
wrdata loop_voltage.txt va_re va_im vb_re vb_im

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_current.txt i_re i_im
.endc
.end
