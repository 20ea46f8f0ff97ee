* bank: row-select recovery of the 16 column sinks, whole macro trimmed as the tester trims

.param tedge=2n tfall=300n trise=1000n tstop=1600n

* the levels above the listed cells
.include cells/screenbias.spice
.include benches/bias_guess.sp

* supplies
vsup vdd 0 {vdd}
vpixel vpix 0 {vpix}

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

* two pixel rows on each column, and the column wire
.include benches/pixel_column.sp

* floating-diffusion levels, found below
vfda fda 0 2.0
vfdb fdb 0 1.5

* row selects: A on, then B from tfall, then A again from trise; 2 ns edges, break before make
vsela sela 0 pwl(0 {vpix} {tfall} {vpix} {tfall+tedge} 0 {trise+tedge} 0 {trise+2*tedge} {vpix})
vselb selb 0 pwl(0 0 {tfall+tedge} 0 {tfall+2*tedge} {vpix} {trise} {vpix} {trise+tedge} 0)
voffa sela_drive sela 0
voffb selb_drive selb 0
rsela sela_drive rsa 200
rselb selb_drive rsb 200

xcolumn0 wire0 rsa rsb fda fdb vpix pixel_column
xcolumn1 wire1 rsa rsb fda fdb vpix pixel_column
xcolumn2 wire2 rsa rsb fda fdb vpix pixel_column
xcolumn3 wire3 rsa rsb fda fdb vpix pixel_column
xcolumn4 wire4 rsa rsb fda fdb vpix pixel_column
xcolumn5 wire5 rsa rsb fda fdb vpix pixel_column
xcolumn6 wire6 rsa rsb fda fdb vpix pixel_column
xcolumn7 wire7 rsa rsb fda fdb vpix pixel_column
xcolumn8 wire8 rsa rsb fda fdb vpix pixel_column
xcolumn9 wire9 rsa rsb fda fdb vpix pixel_column
xcolumn10 wire10 rsa rsb fda fdb vpix pixel_column
xcolumn11 wire11 rsa rsb fda fdb vpix pixel_column
xcolumn12 wire12 rsa rsb fda fdb vpix pixel_column
xcolumn13 wire13 rsa rsb fda fdb vpix pixel_column
xcolumn14 wire14 rsa rsb fda fdb vpix pixel_column
xcolumn15 wire15 rsa rsb fda fdb vpix pixel_column

* ammeters, current into each sink
vm0 wire0 col0 0
vm1 wire1 col1 0
vm2 wire2 col2 0
vm3 wire3 col3 0
vm4 wire4 col4 0
vm5 wire5 col5 0
vm6 wire6 col6 0
vm7 wire7 col7 0
vm8 wire8 col8 0
vm9 wire9 col9 0
vm10 wire10 col10 0
vm11 wire11 col11 0
vm12 wire12 col12 0
vm13 wire13 col13 0
vm14 wire14 col14 0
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

* floating-diffusion search: row A alone to 0.90 V, then row B alone to 0.45 V
set level = 2.0
repeat 6
  alter vfda dc = $level
  op
  let next = $level + (0.9 - v(wire0)) / 0.8
  set level = "$&next"
end
alter vfda dc = $level
echo "fd_a_v = $level"

alter voffa dc = -4
alter voffb dc = 4
set level = 1.5
repeat 6
  alter vfdb dc = $level
  op
  let next = $level + (0.45 - v(wire0)) / 0.8
  set level = "$&next"
end
alter vfdb dc = $level
echo "fd_b_v = $level"
alter voffa dc = 0
alter voffb dc = 0

tran 0.5n 1600n 0 1n
set wr_singlescale
set wr_vecnames
wrdata bank.txt v(rsa) v(rsb) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
.endc
.end
