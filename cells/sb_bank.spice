* sb_bank: sink row with the replica in the middle and a dummy at each end

.subckt sb_bank col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 rep vg vss
xdummy_left vss vss vss sb_sink
xsink0 col0 vg vss sb_sink
xsink1 col1 vg vss sb_sink
xsink2 col2 vg vss sb_sink
xsink3 col3 vg vss sb_sink
xsink4 col4 vg vss sb_sink
xsink5 col5 vg vss sb_sink
xsink6 col6 vg vss sb_sink
xsink7 col7 vg vss sb_sink

* diode-connected, carries the DAC current
xreplica rep rep vss sb_sink

xsink8 col8 vg vss sb_sink
xsink9 col9 vg vss sb_sink
xsink10 col10 vg vss sb_sink
xsink11 col11 vg vss sb_sink
xsink12 col12 vg vss sb_sink
xsink13 col13 vg vss sb_sink
xsink14 col14 vg vss sb_sink
xsink15 col15 vg vss sb_sink
xdummy_right vss vss vss sb_sink
.ends sb_bank
