* otablock: sb_ota driving the gate line of 16 column sinks

.include cells/sb_ota.spice
.include cells/sb_sink.spice

.param ibias=2.5u icol=5u vcol=0.675
vsup vdd 0 {vdd}

* loop copy, opened for AC
* a 2.5 uA diode stands in for the reference's constant-gm diode
ibias_a vdd nb_a {ibias}
xnb_a nb_a nb_a 0 0 sg13_lv_nmos w=4u l=2u
iref_a vdd rep_a {icol}
xrep_a rep_a rep_a 0 sb_sink
vdd_a vdd vdd_a 0
xdut vdd_a 0 nb_a rep_a fb_a vg_a sb_ota
* The inductor closes the loop for the operating point and opens it above a few microhertz.
lbrk vg_a fb_a 1g
cbrk fb_a ac_a 1
vac ac_a 0 dc 0 ac 0
iout 0 vg_a dc 0 ac 0
vcol_a col_a 0 {vcol}
xs1_a col_a vg_a 0 sb_sink
xs2_a col_a vg_a 0 sb_sink
xs3_a col_a vg_a 0 sb_sink
xs4_a col_a vg_a 0 sb_sink
xs5_a col_a vg_a 0 sb_sink
xs6_a col_a vg_a 0 sb_sink
xs7_a col_a vg_a 0 sb_sink
xs8_a col_a vg_a 0 sb_sink
xs9_a col_a vg_a 0 sb_sink
xs10_a col_a vg_a 0 sb_sink
xs11_a col_a vg_a 0 sb_sink
xs12_a col_a vg_a 0 sb_sink
xs13_a col_a vg_a 0 sb_sink
xs14_a col_a vg_a 0 sb_sink
xs15_a col_a vg_a 0 sb_sink
xs16_a col_a vg_a 0 sb_sink
xwire_a vg_a 0 cparasitic c=1p

* closed-loop copy for the step on inp
ibias_b vdd nb_b {ibias}
xnb_b nb_b nb_b 0 0 sg13_lv_nmos w=4u l=2u
iref_b vdd rep_b {icol}
xrep_b rep_b rep_b 0 sb_sink
vstep inp_b rep_b dc 0 pulse(0 5m 1u 1n 1n 5u 100u)
xota_b vdd 0 nb_b inp_b vg_b vg_b sb_ota
vcol_b col_b 0 {vcol}
xs1_b col_b vg_b 0 sb_sink
xs2_b col_b vg_b 0 sb_sink
xs3_b col_b vg_b 0 sb_sink
xs4_b col_b vg_b 0 sb_sink
xs5_b col_b vg_b 0 sb_sink
xs6_b col_b vg_b 0 sb_sink
xs7_b col_b vg_b 0 sb_sink
xs8_b col_b vg_b 0 sb_sink
xs9_b col_b vg_b 0 sb_sink
xs10_b col_b vg_b 0 sb_sink
xs11_b col_b vg_b 0 sb_sink
xs12_b col_b vg_b 0 sb_sink
xs13_b col_b vg_b 0 sb_sink
xs14_b col_b vg_b 0 sb_sink
xs15_b col_b vg_b 0 sb_sink
xs16_b col_b vg_b 0 sb_sink
xwire_b vg_b 0 cparasitic c=1p

* bare line for its capacitance
vline line_c 0 dc 0.45 ac 0
vcol_c col_c 0 {vcol}
xs1_c col_c line_c 0 sb_sink
xs2_c col_c line_c 0 sb_sink
xs3_c col_c line_c 0 sb_sink
xs4_c col_c line_c 0 sb_sink
xs5_c col_c line_c 0 sb_sink
xs6_c col_c line_c 0 sb_sink
xs7_c col_c line_c 0 sb_sink
xs8_c col_c line_c 0 sb_sink
xs9_c col_c line_c 0 sb_sink
xs10_c col_c line_c 0 sb_sink
xs11_c col_c line_c 0 sb_sink
xs12_c col_c line_c 0 sb_sink
xs13_c col_c line_c 0 sb_sink
xs14_c col_c line_c 0 sb_sink
xs15_c col_c line_c 0 sb_sink
xs16_c col_c line_c 0 sb_sink
xwire_c line_c 0 cparasitic c=1p

* The hint keeps the first Newton step at tt off a singular matrix.
.nodeset v(vg_a)=0.45 v(fb_a)=0.45 v(vg_b)=0.45

.control
op
let offset_mv = 1e3 * (v(vg_a) - v(rep_a))
let idd_ua = 1e6 * i(vdd_a)
let tail_vds_mv = 1e3 * v(xdut.tail)
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "tail_vds_mv = $&tail_vds_mv"
let vrep = v(rep_a)
set vrep_v = $&vrep

* loop gain
alter @vac[acmag] = 1
ac dec 50 1 1g
let loop = -v(vg_a) / v(fb_a)
let mag = db(loop)
let ph = 180 / pi * cph(loop)
meas ac gain_db find mag at=1
meas ac ugf_hz when mag=0
meas ac phase_ugf_deg find ph when mag=0
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
set ugf_hz = $&ugf_hz

* output conductance at the UGF
* With the loop open, Cc ties n1 to the line above the dominant pole, so this is gm6.
alter @vac[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 $ugf_hz $ugf_hz
let gout = real(1 / v(vg_a))
set gout_s = $&gout

* line capacitance
alter @iout[acmag] = 0
alter @vline[acmag] = 1
alter @vline[dc] = $vrep_v
ac lin 1 $ugf_hz $ugf_hz
let cline = -imag(i(vline)) / (2 * pi * frequency)
let cline_pf = 1e12 * cline
let tau_out_ns = 1e9 * cline / $gout_s
let p2_ratio = $gout_s / (2 * pi * cline) / $ugf_hz
echo "cline_pf = $&cline_pf"
echo "tau_out_ns = $&tau_out_ns"
echo "p2_ratio = $&p2_ratio"

* 5 mV step on inp, both edges
tran 1n 11u
let vg = v(vg_b)
meas tran vg_start_v find vg at=0.99u
meas tran vg_high_v find vg at=5.99u
meas tran vg_end_v find vg at=10.99u
meas tran vg_peak_v max vg from=1u to=6u
let overshoot_pct = 100 * (vg_peak_v - vg_high_v) / (vg_high_v - vg_start_v)
let err_rise = abs(vg - vg_high_v) - 0.01 * abs(vg_high_v - vg_start_v)
let err_fall = abs(vg - vg_end_v) - 0.01 * abs(vg_high_v - vg_end_v)
meas tran t_rise_s when err_rise=0 cross=last from=1u to=6u
meas tran t_fall_s when err_fall=0 cross=last from=6u to=11u
let settle_rise_ns = 1e9 * (t_rise_s - 1u)
let settle_fall_ns = 1e9 * (t_fall_s - 6u)
echo "overshoot_pct = $&overshoot_pct"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
.endc
.end
