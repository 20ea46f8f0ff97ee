* screenbias: column-bias macro, 16 trimmed sinks on one OTA-driven gate line

.subckt screenbias vdd vss col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ t0 t1 t2 t3 t4 t5 r0 r1 r2
xref vdd vss pbias nbias r0 r1 r2 sb_ref
* the DAC's follower output and its unit gate line are joined here, for the same reason
xdac vdd vss pbias t0 t1 t2 t3 t4 t5 rep dacline dacline sb_dac
* out and vg are joined here, so a bench can open the loop between the core's two pins
xcore vdd vss nbias rep vg vg col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14
+ col15 sb_core

* wire loads outside the core, estimated
xcpbias_wire pbias vss cparasitic c=20f
xcnbias_wire nbias vss cparasitic c=20f
.ends screenbias
