* sb_core: the drawn core, OTA with the replica and the sink bank

.include sb_filter.spice
.include sb_ota.spice
.include sb_bank.spice
.include sb_sink.spice

.subckt sb_core vdd vss nbias rep out vg col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12
+ col13 col14 col15
xfilter vdd vss nbias rep flt sb_filter
* out and vg stay apart here, so a bench can open the loop between them
xota vdd vss nbias flt vg out sb_ota
xbank col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 rep vg vss sb_bank
.ends sb_core
