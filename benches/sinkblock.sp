* sinkblock: one sink at a 0.45 V column, gate from a diode-connected replica at 5 uA

.include cells/sb_sink.spice

vsup vdd 0 {vdd}
iref vdd rep 5u
xrep rep rep 0 sb_sink
vgate g 0 0.45
vcol d 0 dc 0.45 ac 1
xdut d g 0 sb_sink

.control
op
let level = v(rep)
set level = "$&level"
alter vgate dc = $level
op
let margin = 0.45 - v(xdut.x) - @n.xdut.xm1.nsg13_lv_nmos[vdss]
echo "vrep_v = $level"
echo "vds_margin_v = $&margin"

dc vcol 0.44 0.46 0.02
let rout = 0.02 / (i(vcol)[0] - i(vcol)[1]) / 1e6
echo "rout_mohm = $&rout"

let high = $level + 0.001
let low = $level - 0.001
dc vgate $&low $&high 0.002
let gmi = (i(vcol)[0] - i(vcol)[1]) / 0.002 / (-0.5 * (i(vcol)[0] + i(vcol)[1]))
echo "gm_over_i_per_v = $&gmi"

* device capacitance on the drain side, gate held, at 0.45 V and 0.9 V
alter vgate dc = $level
ac lin 1 1meg 1meg
let cdrain = -imag(i(vcol)) / (2 * pi * 1e6) * 1e15
echo "drain_cap_ff = $&cdrain"
alter vcol dc = 0.9
ac lin 1 1meg 1meg
let cdrain_high = -imag(i(vcol)) / (2 * pi * 1e6) * 1e15
echo "drain_cap_0v9_ff = $&cdrain_high"
.endc
.end
