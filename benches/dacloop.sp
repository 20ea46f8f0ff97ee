* dacloop: loop gain of the DAC's gate-line loop by Tian's double injection between xdac's drive and line pins

vsup vdd 0 {vdd}

* trim code and range setting as bit levels, each pin through 1k
* the quarter offset keeps floor() away from the integer edges
vcode code 0 32
vrange range 0 4
bt0 d0 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bt1 d1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 d2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 d3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 d4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt5 d5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
br0 e0 0 v = {vdd} * (floor((v(range) + 0.25) / 1) - 2 * floor((v(range) + 0.25) / 2))
br1 e1 0 v = {vdd} * (floor((v(range) + 0.25) / 2) - 2 * floor((v(range) + 0.25) / 4))
br2 e2 0 v = {vdd} * (floor((v(range) + 0.25) / 4) - 2 * floor((v(range) + 0.25) / 8))
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
rt5 d5 t5 1k
rr0 e0 r0 1k
rr1 e1 r1 1k
rr2 e2 r2 1k

* the macro's blocks and wire loads, as in cells/screenbias.spice, with the DAC's line loop opened
xref vdd 0 pbias nbias r0 r1 r2 sb_ref
xdac vdd 0 pbias t0 t1 t2 t3 t4 t5 dacout drive line sb_dac
vdacout dacout rep 0
xcore vdd 0 nbias rep vg vg col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14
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

* each case: the DAC current at the operating point, then both injections
* reset state: setting 4, code 32
alter vrange dc = 4
alter vcode dc = 32
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
dc iprobe 0 0 1
wrdata dacloop_s4_c32_op.txt i(vdacout)
ac dec 20 100 1g
let va_re = real(v(drive))
let va_im = imag(v(drive))
let vb_re = real(v(line))
let vb_im = imag(v(line))
wrdata dacloop_s4_c32_voltage.txt va_re va_im vb_re vb_im
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata dacloop_s4_c32_current.txt i_re i_im

* lowest range setting: setting 0, code 32
alter vrange dc = 0
alter vcode dc = 32
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
dc iprobe 0 0 1
wrdata dacloop_s0_c32_op.txt i(vdacout)
ac dec 20 100 1g
let va_re = real(v(drive))
let va_im = imag(v(drive))
let vb_re = real(v(line))
let vb_im = imag(v(line))
wrdata dacloop_s0_c32_voltage.txt va_re va_im vb_re vb_im
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata dacloop_s0_c32_current.txt i_re i_im

* highest range setting: setting 7, code 32
alter vrange dc = 7
alter vcode dc = 32
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
dc iprobe 0 0 1
wrdata dacloop_s7_c32_op.txt i(vdacout)
ac dec 20 100 1g
let va_re = real(v(drive))
let va_im = imag(v(drive))
let vb_re = real(v(line))
let vb_im = imag(v(line))
wrdata dacloop_s7_c32_voltage.txt va_re va_im vb_re vb_im
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata dacloop_s7_c32_current.txt i_re i_im

.endc
.end
