* dacsweep: sb_dac fed by sb_ref into a diode-connected sink, all 64 codes

.include cells/sb_ref.spice
.include cells/sb_sink.spice

vsup vdd 0 {vdd}

* reference at the nominal range setting
xref vdd 0 pbias nbias 0 0 vdd sb_ref
xnbias_load 0 nbias 0 0 sg13_lv_nmos w=16u l=2u
xcpbias pbias 0 cparasitic c=20f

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
let low = icol[0] * 1e6
let high = icol[63] * 1e6
echo "low_ua = $&low"
echo "high_ua = $&high"

* steps as a share of 5.0 uA
* A dead or stuck DAC has no steps at all, so its step figures are withheld and the row fails.
let step = (icol[1, 63] - icol[0, 62]) / 5e-6 * 100
let largest = vecmax(step)
let smallest = vecmin(step)
let alive = (low gt 2) * (high lt 12) * (high - low gt 1)
if alive gt 0.5
  echo "lsb_pct = $&largest"
  echo "min_step_pct = $&smallest"
else
  echo "dacsweep: the output runs from $&low to $&high uA, so the DAC is not working"
end
.endc
.end
