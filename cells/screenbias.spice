* screenbias: column-bias macro, 16 trimmed sinks on one OTA-driven gate line

.subckt screenbias vdd vss col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ t0 t1 t2 t3 t4 t5 r0 r1 r2
xref vdd vss pbias nbias r0 r1 r2 sb_ref
xdac vdd vss pbias t0 t1 t2 t3 t4 t5 rep sb_dac
xota vdd vss nbias rep vg vg sb_ota
xbank col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 rep vg vss sb_bank

* wire loads, estimated
* gate line: 180 um across the row plus 100 um to the OTA, on Metal2
xcline_wire vg vss cparasitic c=80f
* each column crosses the gate line once
xccross0 col0 vg cparasitic c=0.2f
xccross1 col1 vg cparasitic c=0.2f
xccross2 col2 vg cparasitic c=0.2f
xccross3 col3 vg cparasitic c=0.2f
xccross4 col4 vg cparasitic c=0.2f
xccross5 col5 vg cparasitic c=0.2f
xccross6 col6 vg cparasitic c=0.2f
xccross7 col7 vg cparasitic c=0.2f
xccross8 col8 vg cparasitic c=0.2f
xccross9 col9 vg cparasitic c=0.2f
xccross10 col10 vg cparasitic c=0.2f
xccross11 col11 vg cparasitic c=0.2f
xccross12 col12 vg cparasitic c=0.2f
xccross13 col13 vg cparasitic c=0.2f
xccross14 col14 vg cparasitic c=0.2f
xccross15 col15 vg cparasitic c=0.2f
xcrep_wire rep vss cparasitic c=30f
xcpbias_wire pbias vss cparasitic c=20f
xcnbias_wire nbias vss cparasitic c=20f
.ends screenbias
