* startupword: 1 us power-ups with the tester's trim word, held on the pins and written during power-up

.include cells/screenbias.spice
.include benches/bias_guess.sp

* setting = -1 takes the tester's range setting, 0 to 7 holds that one and trims the code in it.
.param twrite=1.3u tedge=2n tend={ramp + 12u}
.csparam word_setting={setting}
.csparam ramp_time={ramp}
.csparam write_time={twrite}
.csparam write_edge={tedge}
.csparam end_time={tend}

* supplies; the op sees the dc values
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {tend} {vdd})
vpixel vpix 0 {vpix}

* trim pins, each through 1k: dc levels from the trim search, pwl from the word below
vt0 dt0 0 dc 0 pwl(0 0 1 0)
rt0 dt0 t0 1k
vt1 dt1 0 dc 0 pwl(0 0 1 0)
rt1 dt1 t1 1k
vt2 dt2 0 dc 0 pwl(0 0 1 0)
rt2 dt2 t2 1k
vt3 dt3 0 dc 0 pwl(0 0 1 0)
rt3 dt3 t3 1k
vt4 dt4 0 dc 0 pwl(0 0 1 0)
rt4 dt4 t4 1k
vt5 dt5 0 dc 0 pwl(0 0 1 0)
rt5 dt5 t5 1k
vr0 dr0 0 dc 0 pwl(0 0 1 0)
rr0 dr0 r0 1k
vr1 dr1 0 dc 0 pwl(0 0 1 0)
rr1 dr1 r1 1k
vr2 dr2 0 dc 0 pwl(0 0 1 0)
rr2 dr2 r2 1k

xdut vdd 0 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ t0 t1 t2 t3 t4 t5 r0 r1 r2 screenbias

* two pixel rows on each column and the column wire, as in the bank bench; row B selected
.include benches/pixel_column.sp

vfda fda 0 2.0
vfdb fdb 0 1.5
vsela sela 0 0
vselb selb 0 {vpix}
rsela sela rsa 200
rselb selb rsb 200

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

* a step of at most 1/50 of the ramp, and never over 500 ns
.tran 1n {tend} 0 {min(ramp/50, 500n)}

.control
set root = "$ROOT"
* The tester trims at 27 C and 1.2 V of the corner's process, as in the bank bench.
op
let corner_temp = @rt0[temp]
set corner_temp = "$&corner_temp"
let corner_vdd = v(vdd)
set corner_vdd = "$&corner_vdd"
let fixed = word_setting
if fixed ge 0
  set fixed_range = "$&fixed"
end
let t1 = ramp_time
let t2 = write_time
let t3 = write_time + write_edge
let t4 = end_time
set time1 = "$&t1"
set time2 = "$&t2"
set time3 = "$&t3"
set time4 = "$&t4"
option temp=27
alter vsup dc=1.2
source $root/benches/trim_search.ngs

* back to the corner, pins at the word
option temp=$corner_temp
alter vsup dc=$corner_vdd
set supply = $corner_vdd
source $root/benches/set_trim.ngs

* floating-diffusion level of row B for a 0.45 V column
set level = 1.5
repeat 6
  alter vfdb dc = $level
  op
  let next = $level + (0.45 - v(wire0)) / 0.8
  set level = "$&next"
end
alter vfdb dc = $level
echo "fd_b_v = $level"

* live state at full supply with the word, the currents that the start-up must reach
op
set wr_singlescale
set wr_vecnames
wrdata startupword_op.txt i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)

* Two power-ups of the same part: the word held on the pins from the start, then written over the
* reset word at twrite with a 2 ns edge. Each pin follows the supply. alter takes the pwl list from
* set variables, because a vector reference inside the list was dropped without a message.
foreach written 0 1
  let word = $trim_code + 64 * $trim_range
  let reset = 32 + 64 * 4
  let weight = 1
  foreach pin vt0 vt1 vt2 vt3 vt4 vt5 vr0 vr1 vr2
    let after = $corner_vdd * (floor(word / weight) - 2 * floor(word / (2 * weight)))
    let before = $corner_vdd * (floor(reset / weight) - 2 * floor(reset / (2 * weight)))
    let before = $written * before + (1 - $written) * after
    set level1 = "$&before"
    set level2 = "$&after"
    alter $pin pwl = [ 0 0 $time1 $level1 $time2 $level1 $time3 $level2 $time4 $level2 ]
    let weight = 2 * weight
  end
  run
  if $written eq 0
    wrdata startupword_0.txt v(vdd) v(dt0) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5) v(dr0) v(dr1) v(dr2) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
  else
    wrdata startupword_1.txt v(vdd) v(dt0) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5) v(dr0) v(dr1) v(dr2) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
  end
end
.endc
.end
