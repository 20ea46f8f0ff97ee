* bias_guess: starting guesses for Newton at every op of the whole-macro benches
* The tt operating point rounded to 1 mV (trim bench, commit 1b32a6f). The core's inner nodes are
* named both as extracted (xota_pd) and as in the schematic (xota.pd); ngspice ignores the absent half.

.nodeset v(xdut.pbias)=0.599
.nodeset v(xdut.nbias)=0.286
.nodeset v(xdut.rep)=0.473
.nodeset v(xdut.vg)=0.473
.nodeset v(xdut.dacline)=0.622
.nodeset v(xdut.xref.ngate)=0.323
.nodeset v(xdut.xref.pgate)=0.648
.nodeset v(xdut.xref.degen)=0.101
.nodeset v(xdut.xref.drive)=0.614
.nodeset v(xdut.xref.pmirror)=0.505
.nodeset v(xdut.xref.vgs)=0.314
.nodeset v(xdut.xref.casc_ref)=0.468
.nodeset v(xdut.xref.casc_out)=0.397
.nodeset v(xdut.xref.ref_low)=0.159
.nodeset v(xdut.xref.out_low)=0.159
.nodeset v(xdut.xref.amp_tail)=0.720
.nodeset v(xdut.xref.amp_mirror)=0.468
.nodeset v(xdut.xref.ready)=1.168
.nodeset v(xdut.xref.ready_n)=0.000
.nodeset v(xdut.xref.start)=0.026
.nodeset v(xdut.xref.start_mid)=0.976
.nodeset v(xdut.xref.boost)=1.200
.nodeset v(xdut.xref.kick_mid)=0.000
.nodeset v(xdut.xdac.shift)=0.923
.nodeset v(xdut.xdac.comp)=0.599
.nodeset v(xdut.xdac.dump)=0.404
.nodeset v(xdut.xcore.xfilter_bo)=1.200
.nodeset v(xdut.xcore.xfilter_bsrc)=0.000
.nodeset v(xdut.xcore.xfilter_btail)=1.186
.nodeset v(xdut.xcore.xfilter_byp)=0.000
.nodeset v(xdut.xcore.xfilter_dsrc)=0.000
.nodeset v(xdut.xcore.xfilter_en)=1.200
.nodeset v(xdut.xcore.xfilter_enb)=0.000
.nodeset v(xdut.xcore.xfilter_gin)=1.200
.nodeset v(xdut.xcore.xfilter_hold1)=0.000
.nodeset v(xdut.xcore.xfilter_hold2)=0.000
.nodeset v(xdut.xcore.xfilter_hsrc)=0.000
.nodeset v(xdut.xcore.xfilter_la)=0.000
.nodeset v(xdut.xcore.xfilter_lb)=0.000
.nodeset v(xdut.xcore.xfilter_ld)=0.000
.nodeset v(xdut.xcore.xfilter_ma)=0.084
.nodeset v(xdut.xcore.xfilter_mb)=0.018
.nodeset v(xdut.xcore.xfilter_nb)=1.200
.nodeset v(xdut.xcore.xfilter_nser)=1.040
.nodeset v(xdut.xcore.xfilter_pg)=1.200
.nodeset v(xdut.xcore.xfilter_pre)=0.000
.nodeset v(xdut.xcore.xfilter_pre2)=0.000
.nodeset v(xdut.xcore.xfilter_preb)=1.200
.nodeset v(xdut.xcore.xfilter_slow)=1.200
.nodeset v(xdut.xcore.xfilter_tsrc)=0.000
.nodeset v(xdut.xcore.xota_byp)=1.200
.nodeset v(xdut.xcore.xota_cz)=0.395
.nodeset v(xdut.xcore.xota_d1)=0.450
.nodeset v(xdut.xcore.xota_e1)=0.128
.nodeset v(xdut.xcore.xota_e2)=0.127
.nodeset v(xdut.xcore.xota_f1)=0.895
.nodeset v(xdut.xcore.xota_f2)=0.895
.nodeset v(xdut.xcore.xota_hold)=0.000
.nodeset v(xdut.xcore.xota_n1)=0.395
.nodeset v(xdut.xcore.xota_pc)=0.412
.nodeset v(xdut.xcore.xota_pd)=0.538
.nodeset v(xdut.xcore.xota_pg)=0.539
.nodeset v(xdut.xcore.xota_tail)=0.199
.nodeset v(xdut.xcore.xfilter.bo)=1.200
.nodeset v(xdut.xcore.xfilter.bsrc)=0.000
.nodeset v(xdut.xcore.xfilter.btail)=1.186
.nodeset v(xdut.xcore.xfilter.byp)=0.000
.nodeset v(xdut.xcore.xfilter.dsrc)=0.000
.nodeset v(xdut.xcore.xfilter.en)=1.200
.nodeset v(xdut.xcore.xfilter.enb)=0.000
.nodeset v(xdut.xcore.xfilter.gin)=1.200
.nodeset v(xdut.xcore.xfilter.hold1)=0.000
.nodeset v(xdut.xcore.xfilter.hold2)=0.000
.nodeset v(xdut.xcore.xfilter.hsrc)=0.000
.nodeset v(xdut.xcore.xfilter.la)=0.000
.nodeset v(xdut.xcore.xfilter.lb)=0.000
.nodeset v(xdut.xcore.xfilter.ld)=0.000
.nodeset v(xdut.xcore.xfilter.ma)=0.084
.nodeset v(xdut.xcore.xfilter.mb)=0.018
.nodeset v(xdut.xcore.xfilter.nb)=1.200
.nodeset v(xdut.xcore.xfilter.nser)=1.040
.nodeset v(xdut.xcore.xfilter.pg)=1.200
.nodeset v(xdut.xcore.xfilter.pre)=0.000
.nodeset v(xdut.xcore.xfilter.pre2)=0.000
.nodeset v(xdut.xcore.xfilter.preb)=1.200
.nodeset v(xdut.xcore.xfilter.slow)=1.200
.nodeset v(xdut.xcore.xfilter.tsrc)=0.000
.nodeset v(xdut.xcore.xota.byp)=1.200
.nodeset v(xdut.xcore.xota.cz)=0.395
.nodeset v(xdut.xcore.xota.d1)=0.450
.nodeset v(xdut.xcore.xota.e1)=0.128
.nodeset v(xdut.xcore.xota.e2)=0.127
.nodeset v(xdut.xcore.xota.f1)=0.895
.nodeset v(xdut.xcore.xota.f2)=0.895
.nodeset v(xdut.xcore.xota.hold)=0.000
.nodeset v(xdut.xcore.xota.n1)=0.395
.nodeset v(xdut.xcore.xota.pc)=0.412
.nodeset v(xdut.xcore.xota.pd)=0.538
.nodeset v(xdut.xcore.xota.pg)=0.539
.nodeset v(xdut.xcore.xota.tail)=0.199
