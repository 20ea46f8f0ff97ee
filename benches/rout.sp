* rout: every column swept from 0.45 to 0.9 V, macro trimmed as the tester trims

.include cells/screenbias.spice
.include benches/bias_guess.sp

vsup vdd 0 {vdd}
* trim pins, each through 1k, set by the trim search
vt0 dt0 0 0
rt0 dt0 t0 1k
vt1 dt1 0 0
rt1 dt1 t1 1k
vt2 dt2 0 0
rt2 dt2 t2 1k
vt3 dt3 0 0
rt3 dt3 t3 1k
vt4 dt4 0 0
rt4 dt4 t4 1k
vt5 dt5 0 0
rt5 dt5 t5 1k
vr0 dr0 0 0
rr0 dr0 r0 1k
vr1 dr1 0 0
rr1 dr1 r1 1k
vr2 dr2 0 0
rr2 dr2 r2 1k

xdut vdd 0 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ t0 t1 t2 t3 t4 t5 r0 r1 r2 screenbias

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
set root = "$ROOT"
* The tester trims at 27 C and 1.2 V of the corner's process. The temperature moves only from the
* deck itself, because ngspice ignores an option command inside a sourced script.
op
let corner_temp = @rt0[temp]
set corner_temp = "$&corner_temp"
let corner_vdd = v(vdd)
set corner_vdd = "$&corner_vdd"
option temp=27
alter vsup dc=1.2
source $root/benches/trim_search.ngs

* back to the corner's own temperature and supply, pins at the trimmed code
option temp=$corner_temp
alter vsup dc=$corner_vdd
set supply = $corner_vdd
source $root/benches/set_trim.ngs
echo "run_temp = $corner_temp"

dc vhold 0.45 0.9 0.05
set wr_singlescale
set wr_vecnames
wrdata rout.txt i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
.endc
.end
