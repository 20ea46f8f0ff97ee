* dacblock: sb_dac into a replica sink, swept over all 64 codes

.include cells/sb_sink.spice

vsup vdd 0 {vdd}

* a plain sink stands in for sb_ref, so the DAC is judged alone
iref pbias 0 2.45u

* bit levels from the code, through a driver resistance
* the quarter offset keeps floor() away from the integer edges of the sweep
vcode code 0 0
bb0 d0 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bb1 d1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bb2 d2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bb3 d3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bb4 d4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bb5 d5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
rb0 d0 t0 1k
rb1 d1 t1 1k
rb2 d2 t2 1k
rb3 d3 t3 1k
rb4 d4 t4 1k
rb5 d5 t5 1k

xdac vdd 0 pbias t0 t1 t2 t3 t4 t5 iout dacline dacline sb_dac
xrep iout iout vrep sb_sink
vrepm vrep 0 0

.control
dc vcode 0 63 1
let icol = i(vrepm)
let idd = -i(vsup) - icol

* ends of the range
let low = icol[0] * 1e6
let middle = icol[32] * 1e6
let high = icol[63] * 1e6
echo "low_ua = $&low"
echo "mid_ua = $&middle"
echo "high_ua = $&high"

* carries as a share of 5.0 uA
let step = (icol[1, 63] - icol[0, 62]) / 5e-6 * 100
let s0 = step[0]
let s1 = step[1]
let s2 = step[3]
let s3 = step[7]
let s4 = step[15]
let s5 = step[31]
echo "step_0_pct = $&s0"
echo "step_1_pct = $&s1"
echo "step_2_pct = $&s2"
echo "step_3_pct = $&s3"
echo "step_4_pct = $&s4"
echo "step_5_pct = $&s5"
let smallest = vecmin(step)
let largest = vecmax(step)
echo "min_step_pct = $&smallest"
echo "max_step_pct = $&largest"

* supply current besides the output, largest at code 0 where every switched unit dumps
let supply = vecmax(idd) * 1e6
echo "idd_ua = $&supply"
* the pin must stay inside sb_ref's range, 0.25 V to vdd - 0.3 V, at every code
let pbias_low = vecmin(v(pbias))
let pbias_high = vecmax(v(pbias))
echo "pbias_min_v = $&pbias_low"
echo "pbias_max_v = $&pbias_high"
let vlow = v(iout)[0]
let vtop = v(iout)[63]
echo "vrep_low_v = $&vlow"
echo "vrep_high_v = $&vtop"
.endc
.end
