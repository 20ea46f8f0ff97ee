* rail: the schematic bank on the drawn vss rail's computed resistance

.include cells/sb_sink.spice

* One slot (24 um) of rail at the kit's highest sheet resistance at 27 C. Each resistor's tc1
* takes it to the corner's temperature.
* Metal1 rail, 1.2 um wide: 20 squares of 135 mohm
.param rrail = 2.70
* Metal4 and Metal5 straps, 8.0 um wide each, in parallel: 3 squares of 103 mohm each
.param rstrap = 0.1545
* three stacks of 30 x 3 vias per slot from Metal1 to Metal5: four levels of 90 vias of 20 ohm
.param rstack = 0.889
* Metal1 link from col6's slot to the vss pin on the OTA's rail, 1 um wide and 8 um long
.param rlink = 1.08
* Metal5 ties to the macro's vss over both dummies and the replica
.param rtie = 1m
.param irep = 5u vcol = 0.675

* replica, fed from an ideal source, and the gate line at its voltage
irep 0 feed {irep}
vrep feed rep 0
xreplica rep rep srep sb_sink
evg vg 0 rep 0 1

* sinks, slot by slot
xdummy_left sdl sdl sdl sb_sink
xsink0 col0 vg s0 sb_sink
xsink1 col1 vg s1 sb_sink
xsink2 col2 vg s2 sb_sink
xsink3 col3 vg s3 sb_sink
xsink4 col4 vg s4 sb_sink
xsink5 col5 vg s5 sb_sink
xsink6 col6 vg s6 sb_sink
xsink7 col7 vg s7 sb_sink
xsink8 col8 vg s8 sb_sink
xsink9 col9 vg s9 sb_sink
xsink10 col10 vg s10 sb_sink
xsink11 col11 vg s11 sb_sink
xsink12 col12 vg s12 sb_sink
xsink13 col13 vg s13 sb_sink
xsink14 col14 vg s14 sb_sink
xsink15 col15 vg s15 sb_sink
xdummy_right sdr sdr sdr sb_sink

* columns
vcol0 col0 0 {vcol}
vcol1 col1 0 {vcol}
vcol2 col2 0 {vcol}
vcol3 col3 0 {vcol}
vcol4 col4 0 {vcol}
vcol5 col5 0 {vcol}
vcol6 col6 0 {vcol}
vcol7 col7 0 {vcol}
vcol8 col8 0 {vcol}
vcol9 col9 0 {vcol}
vcol10 col10 0 {vcol}
vcol11 col11 0 {vcol}
vcol12 col12 0 {vcol}
vcol13 col13 0 {vcol}
vcol14 col14 0 {vcol}
vcol15 col15 0 {vcol}

* Metal1 rail under the sources
rrail0 sdl s0 {rrail} tc1=3.4e-3
rrail1 s0 s1 {rrail} tc1=3.4e-3
rrail2 s1 s2 {rrail} tc1=3.4e-3
rrail3 s2 s3 {rrail} tc1=3.4e-3
rrail4 s3 s4 {rrail} tc1=3.4e-3
rrail5 s4 s5 {rrail} tc1=3.4e-3
rrail6 s5 s6 {rrail} tc1=3.4e-3
rrail7 s6 s7 {rrail} tc1=3.4e-3
rrail8 s7 srep {rrail} tc1=3.4e-3
rrail9 srep s8 {rrail} tc1=3.4e-3
rrail10 s8 s9 {rrail} tc1=3.4e-3
rrail11 s9 s10 {rrail} tc1=3.4e-3
rrail12 s10 s11 {rrail} tc1=3.4e-3
rrail13 s11 s12 {rrail} tc1=3.4e-3
rrail14 s12 s13 {rrail} tc1=3.4e-3
rrail15 s13 s14 {rrail} tc1=3.4e-3
rrail16 s14 s15 {rrail} tc1=3.4e-3
rrail17 s15 sdr {rrail} tc1=3.4e-3

* Metal4 and Metal5 straps
rstrap0 tdl t0 {rstrap} tc1=3.5e-3
rstrap1 t0 t1 {rstrap} tc1=3.5e-3
rstrap2 t1 t2 {rstrap} tc1=3.5e-3
rstrap3 t2 t3 {rstrap} tc1=3.5e-3
rstrap4 t3 t4 {rstrap} tc1=3.5e-3
rstrap5 t4 t5 {rstrap} tc1=3.5e-3
rstrap6 t5 t6 {rstrap} tc1=3.5e-3
rstrap7 t6 t7 {rstrap} tc1=3.5e-3
rstrap8 t7 trep {rstrap} tc1=3.5e-3
rstrap9 trep t8 {rstrap} tc1=3.5e-3
rstrap10 t8 t9 {rstrap} tc1=3.5e-3
rstrap11 t9 t10 {rstrap} tc1=3.5e-3
rstrap12 t10 t11 {rstrap} tc1=3.5e-3
rstrap13 t11 t12 {rstrap} tc1=3.5e-3
rstrap14 t12 t13 {rstrap} tc1=3.5e-3
rstrap15 t13 t14 {rstrap} tc1=3.5e-3
rstrap16 t14 t15 {rstrap} tc1=3.5e-3
rstrap17 t15 tdr {rstrap} tc1=3.5e-3

* via stacks, one per slot
rstackdl sdl tdl {rstack}
rstack0 s0 t0 {rstack}
rstack1 s1 t1 {rstack}
rstack2 s2 t2 {rstack}
rstack3 s3 t3 {rstack}
rstack4 s4 t4 {rstack}
rstack5 s5 t5 {rstack}
rstack6 s6 t6 {rstack}
rstack7 s7 t7 {rstack}
rstackrep srep trep {rstack}
rstack8 s8 t8 {rstack}
rstack9 s9 t9 {rstack}
rstack10 s10 t10 {rstack}
rstack11 s11 t11 {rstack}
rstack12 s12 t12 {rstack}
rstack13 s13 t13 {rstack}
rstack14 s14 t14 {rstack}
rstack15 s15 t15 {rstack}
rstackdr sdr tdr {rstack}

* ties: Metal5 pins over the dummies and the replica, and the link in col6's slot
rtieleft tdl 0 {rtie}
rtiecentre trep 0 {rtie}
rtieright tdr 0 {rtie}
rlink s6 0 {rlink} tc1=3.4e-3

* the same replica and one column on an ideal rail, for the columns' own offset from the replica
iref 0 reffeed {irep}
vrefrep reffeed refrep 0
xrefrep refrep refrep 0 sb_sink
* The column's gate gets its own buffer, as in the bank. Tied straight to refrep, its gate leakage
* would come out of the replica's feed, which reads as 0.02% at ff_1v32_85c.
erefg refg 0 refrep 0 1
xrefcol refcol refg 0 sb_sink
vrefcol refcol 0 {vcol}

.control
* first with every tie drawn, then with only the link (ties left open above)
foreach open 0 1
  if $open
    alterparam rtie = 1e9
    reset
  end
  op

  * column against replica, over the same ratio on the ideal rail, so the Vds step of the
  * diode-connected replica drops out
  let ideal = -i(vrefcol) / i(vrefrep)
  let drop = 0
  let spread = 0
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let shift = abs(v(s$col) - v(srep))
    if shift > drop
      let drop = shift
    end
    let change = abs(-i(vcol$col) / i(vrep) / ideal - 1)
    if change > spread
      let spread = change
    end
  end

  let drop_mv = drop * 1e3
  let gradient_pct = spread * 100
  if $open
    echo "drop_open_mv = $&drop_mv"
    echo "gradient_open_pct = $&gradient_pct"
  else
    let offset_pct = (ideal - 1) * 100
    echo "offset_pct = $&offset_pct"
    echo "drop_mv = $&drop_mv"
    echo "gradient_pct = $&gradient_pct"
  end
end
.endc
.end
