* startup: supply ramp from 0 to {vdd} in {ramp}, then 12 us at full supply

.include cells/screenbias.spice

.param tend={ramp + 12u}
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {tend} {vdd})
* trim code 32 and nominal range, each pin through 1k
* t5 follows the supply, as a pin tied high would
vhigh high 0 dc {vdd} pwl(0 0 {ramp} {vdd} {tend} {vdd})
rt5 high t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rr0 r0 0 1k
rr1 r1 0 1k
rr2 high r2 1k

xdut vdd 0 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ t0 t1 t2 t3 t4 t5 r0 r1 r2 screenbias

* columns, each through 1k, on their own supply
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

* a step of at most 1/50 of the ramp, and never over 500 ns
.tran 1n {tend} 0 {min(ramp/50, 500n)}

.control
* live state at full supply, which the ramp must reach
op
set wr_singlescale
set wr_vecnames
wrdata startup_op.txt i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
run
wrdata startup.txt v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
.endc
.end
