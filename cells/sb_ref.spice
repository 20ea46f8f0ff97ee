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
* about 0.1 uA, a seed for the Vgs device at start-up
xmp_vgsbias drive pgate vdd vdd sg13_lv_pmos w=0.5u l=10u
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
* 4 um wide for matching, about 31 kohm with r1 r0 = 0 0
xr_main vgs tap_high vss rppd w=4u l=391.3u
xr_tap tap_high tap_low vss rppd w=4u l=89.93u
xr_ext tap_low vss vss rppd w=4u l=111.1u
* switches at the ground end for full gate drive, about 50 ohm on
xsw_raise tap_high r0 tap_low vss sg13_lv_nmos w=16u l=0.13u
xsw_lower tap_low r1_n vss vss sg13_lv_nmos w=16u l=0.13u
xinv_n r1_n r1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv_p r1_n r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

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
* 0.38 pF, about 50 degrees of amplifier margin
xc_amp casc_out vss cap_cmim w=16u l=16u

* loop compensation
* 1.35 pF, about 50 degrees of Vgs loop margin at r1 = 0
xc_drive drive vss cap_cmim w=30u l=30u
* r1 = 1 raises the loop gain by a quarter and switches in 2.4 pF
xc_range drive range_cap cap_cmim w=40u l=40u
xsw_comp range_cap r1 vss vss sg13_lv_nmos w=2u l=0.13u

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
