* sb_filter: low-pass filter from the replica to the OTA input, with a timed start-up bypass

.subckt sb_filter vdd vss nbias rep flt

* filter
* a quarter of 125 kohm each, which with the capacitor sets a 4.4 us pole
xr1 rep r12 vss rppd w=1u l=120u b=0
* a quarter of 125 kohm
xr2 r12 r23 vss rppd w=1u l=120u b=0
* a quarter of 125 kohm
xr3 r23 r34 vss rppd w=1u l=120u b=0
* a quarter of 125 kohm
xr4 r34 flt vss rppd w=1u l=120u b=0
* half of 35 pF, most of the MIM budget, so a line kick through the OTA's pair stays below 0.2 mV
xcf1 flt vss cap_cmim w=108u l=108u
* the other half of 35 pF
xcf2 flt vss cap_cmim w=108u l=108u

* precharge buffer
* 160 um2 for about 0.25 mV of offset, wide to stay in weak inversion and keep the tail's headroom
xb1 ld gin btail vdd sg13_lv_pmos w=80u l=2u ng=8
* matches xb1
xb2 bo bo btail vdd sg13_lv_pmos w=80u l=2u ng=8
* Each load is three sink devices at the replica's current, so ld and bo sit at rep and the
* pair's drains match at every corner. An NMOS pair on a PMOS mirror gave 0.7 to 16 mV of offset.
xl1 ld ld la vss sg13_lv_nmos w=48u l=2u ng=6
* three sinks' M2, upper half
xl2 la ld lb vss sg13_lv_nmos w=24u l=10u ng=6
* three sinks' M2, lower half
xl3 lb ld vss vss sg13_lv_nmos w=24u l=10u ng=6
* matches xl1
xl4 bo ld ma vss sg13_lv_nmos w=48u l=2u ng=6
* matches xl2
xl5 ma ld mb vss sg13_lv_nmos w=24u l=10u ng=6
* matches xl3
xl6 mb ld vss vss sg13_lv_nmos w=24u l=10u ng=6

* buffer tail
* 6x its diode, 30 uA, slews the filter capacitor at about 0.8 V/us
xt1 btail pg vdd vdd sg13_lv_pmos w=24u l=2u ng=6
* one 4 um finger like the reference diode, 5 uA
xt2 pg pg vdd vdd sg13_lv_pmos w=4u l=2u
* enable, short for a small drop
xt3 pg pre2 tsrc vss sg13_lv_nmos w=4u l=0.5u
* 2x the nbias diode, 5 uA
xt4 tsrc nbias vss vss sg13_lv_nmos w=8u l=2u ng=2
* only holds pg at vdd, minimum size
xt5 pg pre2 vdd vdd sg13_lv_pmos w=1u l=0.5u
* empties the loads' 10 pF of gate in well under 100 ns
xt6 ld preb vss vss sg13_lv_nmos w=4u l=0.5u

* input switch
* The input switch opens together with the output switch, so the charge that the collapsing pair
* couples through its gate stays on gin. Through rep and the resistor it moved flt by 0.5 mV.
* small, so its own kick on rep is a few fC
xi rep pre gin vss sg13_lv_nmos w=1u l=0.5u
* only holds gin at vdd, minimum size
xgu gin pre2 vdd vdd sg13_lv_pmos w=1u l=0.5u

* output switch
* The output switch opens before the buffer collapses, which throws bo by tens of millivolts.
* bo is then pulled up to vdd, so that the switch sits at a Vgs of -rep and leaks nothing. Left
* near ground by the loads' leakage, it drew 7.7 nA from flt at ff 85 C, 1 mV across the resistor.
* a few kohm against 35 pF, and about 0.2 mV of channel charge when it opens
xo bo pre flt vss sg13_lv_nmos w=4u l=0.5u
* weak pull-up, only holds bo
xpu bo pre2 vdd vdd sg13_lv_pmos w=1u l=0.5u

* bypass switch
* short, for the least channel charge per conductance, still well below the replica's 29 kohm
xsw rep byp flt vss sg13_lv_nmos w=2u l=0.25u

* replica-live detector
* The reference and the DAC settle late at the low range settings, so the first timer must not run
* until the DAC's current has reached the replica. A copy with a quarter of the sink stack's W/L,
* its gate on rep, pulls live_n low once it carries more than the threshold, with rep some 45 to
* 75 mV below its final value, and only then does hold1 discharge. live also follows vdd during the
* ramp, before nbias is up, which does no harm because the timer's own current comes from nbias.
* W/L 0.1 against the stack's 0.38, about 1.3 uA at 5 uA in the replica, and small, so that its
* gate adds little to rep
xlv live_n rep vss vss sg13_lv_nmos w=0.5u l=5u
* an eighth of the nbias diode's W/L, about 0.31 uA, the threshold
xlr1 lthr nbias vss vss sg13_lv_nmos w=1u l=4u
* threshold mirror
xlr2 lthr lthr vdd vdd sg13_lv_pmos w=1u l=2u
* threshold source, the copy's load
xlr3 live_n lthr vdd vdd sg13_lv_pmos w=1u l=2u
* inverter
xli_p live live_n vdd vdd sg13_lv_pmos w=1u l=0.5u
* inverter
xli_n live live_n vss vss sg13_lv_nmos w=1u l=0.5u

* first timer, ends the precharge
* 0.29 pF, so that the precharge ends 0.9 to 1.4 us after the replica is live
xct1 hold1 vdd cap_cmim w=14u l=14u
* enable, logic size
xlg hold1 live t1src vss sg13_lv_nmos w=1u l=0.5u
* long and narrow for about 0.2 uA from nbias
xmt1 t1src nbias vss vss sg13_lv_nmos w=1u l=8u
* xn1 trips near the NMOS threshold, so the swing and with it the delay grow with temperature,
* against the bias current that grows too.
* weak pull-up, a few hundred nA at most while hold1 crosses
xp1 slow vss vdd vdd sg13_lv_pmos w=0.5u l=8u
* strong against xp1, so the trip point sits near Vt
xn1 slow hold1 vss vss sg13_lv_nmos w=2u l=0.5u
* inverter, PMOS twice as wide for a balanced edge
xp2 pre slow vdd vdd sg13_lv_pmos w=2u l=0.5u
* inverter
xn2 pre slow vss vss sg13_lv_nmos w=1u l=0.5u
* inverter, PMOS twice as wide for a balanced edge
xp3 preb pre vdd vdd sg13_lv_pmos w=2u l=0.5u
* inverter
xn3 preb pre vss vss sg13_lv_nmos w=1u l=0.5u
* inverter, one stage after preb, so the buffer collapses once both switches are open
xp3b pre2 preb vdd vdd sg13_lv_pmos w=2u l=0.5u
* inverter
xn3b pre2 preb vss vss sg13_lv_nmos w=1u l=0.5u

* bypass delay
* The bypass closes about 0.3 us after the precharge ends, once the input switch's kick on rep
* has settled.
* inverter pull-up
xp4 enb preb vdd vdd sg13_lv_pmos w=1u l=0.5u
* inverter pull-down, starved below
xn4 enb preb dsrc vss sg13_lv_nmos w=1u l=0.5u
* about 0.2 uA from nbias, as xmt1
xn5 dsrc nbias vss vss sg13_lv_nmos w=1u l=8u
* 54 fF for the 0.3 us delay
xcd enb vss cap_cmim w=6u l=6u
* inverter
xp6 en enb vdd vdd sg13_lv_pmos w=1u l=0.5u
* inverter
xn6 en enb vss vss sg13_lv_nmos w=1u l=0.5u

* second timer, starts with the bypass
* 0.73 pF, so the bypass holds 1.5 to 3.6 us and the replica corrects the buffer's offset
xct2 hold2 vdd cap_cmim w=22u l=22u
* about 0.2 uA from nbias, as xmt1
xmt2 hsrc nbias vss vss sg13_lv_nmos w=1u l=8u
* enable, minimum size
xen2 hold2 en hsrc vss sg13_lv_nmos w=1u l=0.5u

* bypass gate, high from the delay to the end of the second timer
* NAND input
xp7 nb en vdd vdd sg13_lv_pmos w=1u l=0.5u
* NAND input
xp8 nb hold2 vdd vdd sg13_lv_pmos w=1u l=0.5u
* NAND input
xn7 nb en nser vss sg13_lv_nmos w=1u l=0.5u
* NAND input, longer to put the hold2 threshold near mid-supply
xn8 nser hold2 vss vss sg13_lv_nmos w=1u l=1u
* weak, so byp rises over tens of ns and the closing edge stays gentle for the solver
xp9 byp nb vdd vdd sg13_lv_pmos w=0.5u l=2u
* The pull-down is starved and byp carries a capacitor, so the switch opens over about 2 us and
* most of its channel charge returns through the replica.
* inverter pull-down, starved below
xn9 byp nb bsrc vss sg13_lv_nmos w=1u l=0.5u
* about 0.2 uA from nbias, as xmt1
xn10 bsrc nbias vss vss sg13_lv_nmos w=1u l=8u
* 0.43 pF, so byp falls at about 0.5 V/us
xcg byp vss cap_cmim w=17u l=17u

.ends sb_filter
