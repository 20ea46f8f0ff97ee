* refblock: sb_ref with its DAC and OTA loads

* reference under test, alone on vsup
vsup vdd 0 {vdd}
vload vload 0 {vdd}
xdut vdd 0 pbias nbias r0 r1 r2 sb_ref

* range code through 1k, nominal setting k = 4
vr0 drive_r0 0 0
rr0 drive_r0 r0 1k
vr1 drive_r1 0 0
rr1 drive_r1 r1 1k
vr2 drive_r2 0 {vdd}
rr2 drive_r2 r2 1k
vpbias dac_diode pbias 0
* a 50-unit PMOS diode stack as the DAC input, and both OTA bias gates
xdac0 dac_1 dac_diode vload vload sg13_lv_pmos w=100u l=10u ng=50
xdac1 dac_2 dac_diode dac_1 vload sg13_lv_pmos w=100u l=10u ng=50
xdac2 dac_diode dac_diode dac_2 vload sg13_lv_pmos w=100u l=10u ng=50
xota_tail 0 nbias 0 0 sg13_lv_nmos w=16u l=2u
xota_pair 0 nbias 0 0 sg13_lv_nmos w=128u l=2u

* nbias diode current, read from a replica at the same bias
enbias nbias_copy 0 nbias 0 1
vnbias nbias_copy nbias_drain 0
xnbias_replica nbias_drain nbias 0 0 sg13_lv_nmos w=4u l=2u

* pbias sweep copy
vsup_sweep vdd_sweep 0 {vdd}
xsweep vdd_sweep 0 pbias_sweep nbias_sweep 0 0 vdd_sweep sb_ref
vsweep pbias_sweep 0 0.5
xota_sweep 0 nbias_sweep 0 0 sg13_lv_nmos w=16u l=2u
xota_sweep_pair 0 nbias_sweep 0 0 sg13_lv_nmos w=128u l=2u
vtop sweep_top 0 {vdd-0.3}

* supply ramp copy
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
xramp vdd_ramp 0 pbias_ramp nbias_ramp 0 0 vdd_ramp sb_ref
vpramp dac_ramp pbias_ramp 0
xdac_ramp0 dac_ramp_1 dac_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=100u l=10u ng=50
xdac_ramp1 dac_ramp_2 dac_ramp dac_ramp_1 vdd_ramp sg13_lv_pmos w=100u l=10u ng=50
xdac_ramp2 dac_ramp dac_ramp dac_ramp_2 vdd_ramp sg13_lv_pmos w=100u l=10u ng=50
xota_ramp 0 nbias_ramp 0 0 sg13_lv_nmos w=16u l=2u
xota_ramp_pair 0 nbias_ramp 0 0 sg13_lv_nmos w=128u l=2u

.control
op
let ip = i(vpbias)*1e6
let inb = i(vnbias)*1e6
let idd = -i(vsup)*1e6
let vpb = v(pbias)
let top = v(sweep_top)
let vdd0 = v(vdd)
echo "ip_ua = $&ip"
echo "inb_ua = $&inb"
echo "idd_ua = $&idd"
echo "vpbias_v = $&vpb"
set ip_ref = "$&ip"
set vdd_ref = "$&vdd0"

* current held over the pbias range
dc vsweep 0.25 $&top 0.025
let isw = -i(vsweep)*1e6
let flat = 100*(vecmax(isw) - vecmin(isw))/$ip_ref
echo "ip_flat_pct = $&flat"

* supply sensitivity, 50 mV either side
let vlow = $vdd_ref - 0.05
let vhigh = $vdd_ref + 0.05
set vlow_ref = "$&vlow"
set vhigh_ref = "$&vhigh"
alter vsup dc = $vlow_ref
alter vload dc = $vlow_ref
op
let iplow = i(vpbias)*1e6
set iplow_ref = "$&iplow"
alter vsup dc = $vhigh_ref
alter vload dc = $vhigh_ref
op
let iphigh = i(vpbias)*1e6
let sens = 100*(iphigh - $iplow_ref)/$ip_ref/0.1
echo "ip_supply_pct_per_v = $&sens"
alter vsup dc = $vdd_ref
alter vload dc = $vdd_ref

* I_p at each range setting k = 4 r2 + 2 r1 + r0, and the largest and smallest step
set step_max = 0
set step_min = 10
foreach k 0 1 2 3 4 5 6 7
  let level0 = $vdd_ref*($k - 2*floor($k/2))
  let level1 = $vdd_ref*(floor($k/2) - 2*floor($k/4))
  let level2 = $vdd_ref*floor($k/4)
  alter vr0 dc = $&level0
  alter vr1 dc = $&level1
  alter vr2 dc = $&level2
  op
  let ipk = i(vpbias)*1e6
  echo "ip_k{$k}_ua = $&ipk"
  if $k > 0
    let step = ipk/$ipk_prev
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set ipk_prev = "$&ipk"
end
echo "ip_step_max = $step_max"
echo "ip_step_min = $step_min"

* back to k = 4
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = $vdd_ref

* start from zero on a 1 us ramp, timed from 90% of the supply and from 1.08 V
tran 5n 12u 0 5n
let ipr = i(vpramp)*1e6
let n = length(ipr)
let final = ipr[n-1]
let vramp = v(vdd_ramp)
let j = 0
while vramp[j] < 0.9*$vdd_ref
  let j = j + 1
end
let t_start = time[j]
let j = 0
while vramp[j] < 1.08
  let j = j + 1
  if j >= n - 1
    break
  end
end
let t_cross = time[j]
let k = n - 1
while k > 0
  if abs(ipr[k] - final) > 0.01*final
    break
  end
  let k = k - 1
end
let settle = (time[k] - t_start)*1e6
let settle_cross = (time[k] - t_cross)*1e6
echo "ramp_final_ua = $&final"
echo "ref_settle_us = $&settle"
echo "ip_settle_us = $&settle_cross"
.endc

.end
