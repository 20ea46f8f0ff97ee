* sb_ref: beta-multiplier and Vgs/R bias reference for the DAC and OTA

.subckt sb_ref vdd vss pbias nbias r0 r1 r2

* beta multiplier
* short devices in weak inversion, K = 8, for a fast start
xmn_diode ngate ngate vss vss sg13_lv_nmos w=1.2u l=2u
xmn_mult pgate ngate degen vss sg13_lv_nmos w=9.6u l=2u ng=8
* about 98 kohm, sets 1.0 uA per branch
xr_degen degen vss vss rppd w=1u l=376u
* W/L 0.5, short for a small load on pgate
xmp_mirror ngate pgate vdd vdd sg13_lv_pmos w=1u l=2u
xmp_diode pgate pgate vdd vdd sg13_lv_pmos w=1u l=2u

* start-up
* sense device at 0.75 of the diode, trips near 40% of the final current
xstart_inject pgate start ngate vss sg13_lv_nmos w=0.5u l=0.5u
xstart_sense start ngate vss vss sg13_lv_nmos w=0.9u l=2u
* weak pull-up, about 0.3 uA
xstart_pull start vss start_mid vdd sg13_lv_pmos w=0.15u l=10u
xstart_pull2 start_mid vss vdd vdd sg13_lv_pmos w=0.15u l=10u

* bias copies
* 2.5 uA into the nbias diode
xmp_nbias nbias pgate vdd vdd sg13_lv_pmos w=2.5u l=2u ng=2
xmn_nbias nbias nbias vss vss sg13_lv_nmos w=4u l=2u
* about 0.3 uA, a seed for the Vgs device at start-up. Its share of the Vgs bias also
* holds the local loop's gain condition at 10.8 dB or more at ff_1v32_85c.
xmp_vgsbias drive pgate vdd vdd sg13_lv_pmos w=1.5u l=10u
* 1.2 uA amplifier tail, for the slew of casc_out at start-up
xmp_tail amp_tail pgate vdd vdd sg13_lv_pmos w=1.2u l=2u
* 0.35 uA for the cascode reference
xmp_casc casc_ref pgate vdd vdd sg13_lv_pmos w=0.35u l=2u

* Vgs/R stage
* We run the loop at four times I_p (9.8 uA in each of the reference and resistor branches)
* because the PMOS mirror pole and the Vgs device gm set the loop speed.
* W/L 0.75 balances Vt against rppd at the paired corners, 96 um2 for matching
xmvgs_top drive vgs vgs_mid vss sg13_lv_nmos w=8.5u l=5.67u
xmvgs_bottom vgs_mid vgs vss vss sg13_lv_nmos w=8.5u l=5.67u
* PMOS mirror, W/L 2 for 9.8 uA, 128 um2 per side for matching, short for the pmirror pole
xmp_ref_top pmirror pmirror pref_mid vdd sg13_lv_pmos w=16u l=4u
xmp_ref_bottom pref_mid pmirror vdd vdd sg13_lv_pmos w=16u l=4u
xmp_res_top vgs pmirror pres_mid vdd sg13_lv_pmos w=16u l=4u
xmp_res_bottom pres_mid pmirror vdd vdd sg13_lv_pmos w=16u l=4u
* 2.3 uA copy of the loop current into the Vgs device. This local loop is positive,
* so the Vgs loop must keep a gain above 1 (10 dB or more at every corner).
xmp_self_top drive pmirror pself_mid vdd sg13_lv_pmos w=3.5u l=4u
xmp_self_bottom pself_mid pmirror vdd vdd sg13_lv_pmos w=3.5u l=4u

* Vgs resistor and range taps
* 4 um wide for matching, about 32 kohm at k = 4. Setting k grounds tap k. I_p goes as
* R^-1.3 because Vgs rises with the current, so the taps step R by 1.067 for 1.088 in I_p.
xr_top vgs tap7 vss rppd w=4u l=402.01u
xr_tap6 tap7 tap6 vss rppd w=4u l=27.29u
xr_tap5 tap6 tap5 vss rppd w=4u l=29.14u
xr_tap4 tap5 tap4 vss rppd w=4u l=31.20u
xr_tap3 tap4 tap3 vss rppd w=4u l=33.46u
xr_tap2 tap3 tap2 vss rppd w=4u l=35.90u
xr_tap1 tap2 tap1 vss rppd w=4u l=38.56u
xr_tap0 tap1 tap0 vss rppd w=4u l=41.42u
* tap switches at the ground end for full gate drive, about 60 ohm on
xsw0 tap0 select0 vss vss sg13_lv_nmos w=10u l=0.13u
xsw1 tap1 select1 vss vss sg13_lv_nmos w=10u l=0.13u
xsw2 tap2 select2 vss vss sg13_lv_nmos w=10u l=0.13u
xsw3 tap3 select3 vss vss sg13_lv_nmos w=10u l=0.13u
xsw4 tap4 select4 vss vss sg13_lv_nmos w=10u l=0.13u
xsw5 tap5 select5 vss vss sg13_lv_nmos w=10u l=0.13u
xsw6 tap6 select6 vss vss sg13_lv_nmos w=10u l=0.13u
xsw7 tap7 select7 vss vss sg13_lv_nmos w=10u l=0.13u

* range decoder, k = 4 r2 + 2 r1 + r0, one select line high
xinv0_n r0_n r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv0_p r0_n r0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv1_n r1_n r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv1_p r1_n r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv2_n r2_n r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv2_p r2_n r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel0_p2 sel0_a r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel0_p1 sel0_b r1 sel0_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel0_p0 select0 r0 sel0_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel0_n2 select0 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel0_n1 select0 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel0_n0 select0 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel1_p2 sel1_a r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel1_p1 sel1_b r1 sel1_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel1_p0 select1 r0_n sel1_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel1_n2 select1 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel1_n1 select1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel1_n0 select1 r0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel2_p2 sel2_a r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel2_p1 sel2_b r1_n sel2_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel2_p0 select2 r0 sel2_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel2_n2 select2 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel2_n1 select2 r1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel2_n0 select2 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel3_p2 sel3_a r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel3_p1 sel3_b r1_n sel3_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel3_p0 select3 r0_n sel3_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel3_n2 select3 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel3_n1 select3 r1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel3_n0 select3 r0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel4_p2 sel4_a r2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel4_p1 sel4_b r1 sel4_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel4_p0 select4 r0 sel4_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel4_n2 select4 r2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel4_n1 select4 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel4_n0 select4 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel5_p2 sel5_a r2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel5_p1 sel5_b r1 sel5_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel5_p0 select5 r0_n sel5_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel5_n2 select5 r2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel5_n1 select5 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel5_n0 select5 r0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel6_p2 sel6_a r2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel6_p1 sel6_b r1_n sel6_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel6_p0 select6 r0 sel6_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel6_n2 select6 r2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel6_n1 select6 r1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel6_n0 select6 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel7_p2 sel7_a r2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel7_p1 sel7_b r1_n sel7_a vdd sg13_lv_pmos w=0.3u l=0.13u
xsel7_p0 select7 r0_n sel7_b vdd sg13_lv_pmos w=0.3u l=0.13u
xsel7_n2 select7 r2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel7_n1 select7 r1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel7_n0 select7 r0_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* reference and output sinks
* W/L 0.125 in triode, four 6 um segments keep the Cgd zero of the stack near 2 MHz
* reference stack is four times the output, from the same 3 um fingers
xmn_ref1 ref_low drive ref_1 vss sg13_lv_nmos w=12u l=6u ng=4
xmn_ref2 ref_1 drive ref_2 vss sg13_lv_nmos w=12u l=6u ng=4
xmn_ref3 ref_2 drive ref_3 vss sg13_lv_nmos w=12u l=6u ng=4
xmn_ref4 ref_3 drive vss vss sg13_lv_nmos w=12u l=6u ng=4
xmn_out1 out_low drive out_1 vss sg13_lv_nmos w=3u l=6u
xmn_out2 out_1 drive out_2 vss sg13_lv_nmos w=3u l=6u
xmn_out3 out_2 drive out_3 vss sg13_lv_nmos w=3u l=6u
xmn_out4 out_3 drive vss vss sg13_lv_nmos w=3u l=6u

* cascodes
* narrow diode keeps ref_low between 0.11 and 0.23 V over the corners
xmn_cascref casc_ref casc_ref vss vss sg13_lv_nmos w=0.15u l=4.5u
* short and wide for a small Vdsat
xmn_casc pmirror casc_ref ref_low vss sg13_lv_nmos w=8u l=1u
xmn_cascout pbias casc_out out_low vss sg13_lv_nmos w=8u l=1u

* output regulation
* holds out_low on ref_low to keep the pbias current down to 0.25 V
* wide pair in weak inversion and long loads, for a small offset
xamp_in_ref amp_mirror ref_low amp_tail vdd sg13_lv_pmos w=60u l=4u
xamp_in_out casc_out out_low amp_tail vdd sg13_lv_pmos w=60u l=4u
xamp_load1 amp_mirror amp_mirror load_1 vss sg13_lv_nmos w=2u l=10u
xamp_load2 load_1 amp_mirror load_2 vss sg13_lv_nmos w=2u l=10u
xamp_load3 load_2 amp_mirror load_3 vss sg13_lv_nmos w=2u l=10u
xamp_load4 load_3 amp_mirror vss vss sg13_lv_nmos w=2u l=10u
xamp_sink1 casc_out amp_mirror sink_1 vss sg13_lv_nmos w=2u l=10u
xamp_sink2 sink_1 amp_mirror sink_2 vss sg13_lv_nmos w=2u l=10u
xamp_sink3 sink_2 amp_mirror sink_3 vss sg13_lv_nmos w=2u l=10u
xamp_sink4 sink_3 amp_mirror vss vss sg13_lv_nmos w=2u l=10u
* 0.38 pF with a 104 kohm zero near 4 MHz. The plain capacitor left 43 degrees at
* ff_1v32_85c and k = 0, and a larger one slowed the start.
xc_amp casc_zero vss cap_cmim w=16u l=16u
xr_amp casc_out casc_zero vss rppd w=0.5u l=200u

* loop compensation
* 1.35 pF, 58 degrees or more of Vgs loop margin at k = 4 to 7
xc_drive drive vss cap_cmim w=30u l=30u
* k = 0 to 3 raise the string resistance and the loop gain, so r2 = 0 switches in 2.4 pF
xc_range drive range_cap cap_cmim w=40u l=40u
xsw_range range_cap r2_n vss vss sg13_lv_nmos w=2u l=0.13u

* fast start
* ready rises once the loop carries about a tenth of its current
xready_sense ready pmirror vdd vdd sg13_lv_pmos w=1.8u l=8u
xready_sink ready ngate vss vss sg13_lv_nmos w=0.15u l=2u
xready_inv_n ready_n ready vss vss sg13_lv_nmos w=0.15u l=1u
xready_inv_p ready_n ready vdd vdd sg13_lv_pmos w=0.15u l=1u
* 4 uA into drive until ready
xboost_switch drive ready boost vdd sg13_lv_pmos w=1u l=1u
xboost_source boost pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=4
* 1 uA out of pmirror until ready. The PMOS mirror then conducts before drive is up,
* which stops drive from overshooting while pmirror falls from vdd.
xkick_switch pmirror ready_n kick_mid vss sg13_lv_nmos w=1u l=2u
xkick_sink kick_mid ngate vss vss sg13_lv_nmos w=1.2u l=2u
* The output side is tied to the reference side until ready. Without this the amplifier
* slews casc_out late and I_p overshoots by 40% or more while out_low recovers.
xcasc_preset casc_out ready_n casc_ref vss sg13_lv_nmos w=1u l=0.5u
xlow_preset out_low ready_n ref_low vss sg13_lv_nmos w=1u l=0.13u

.ends sb_ref
