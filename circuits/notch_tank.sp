* notch tank: switched cmim bank with a cross-coupled pair across it
.subckt notch_tank a b tail vdd vss en c0 c1 c2 c3 c4 vb_pair

* bit gating with en
xgn0p nand0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xge0p nand0 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn0n nand0 c0 mid0 vss sg13_lv_nmos w=1u l=0.13u
xge0n mid0 en vss vss sg13_lv_nmos w=1u l=0.13u
xgi0p g0 nand0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgi0n g0 nand0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn1p nand1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xge1p nand1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn1n nand1 c1 mid1 vss sg13_lv_nmos w=1u l=0.13u
xge1n mid1 en vss vss sg13_lv_nmos w=1u l=0.13u
xgi1p g1 nand1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgi1n g1 nand1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn2p nand2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xge2p nand2 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn2n nand2 c2 mid2 vss sg13_lv_nmos w=1u l=0.13u
xge2n mid2 en vss vss sg13_lv_nmos w=1u l=0.13u
xgi2p g2 nand2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgi2n g2 nand2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn3p nand3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xge3p nand3 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn3n nand3 c3 mid3 vss sg13_lv_nmos w=1u l=0.13u
xge3n mid3 en vss vss sg13_lv_nmos w=1u l=0.13u
xgi3p g3 nand3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgi3n g3 nand3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn4p nand4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xge4p nand4 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn4n nand4 c4 mid4 vss sg13_lv_nmos w=1u l=0.13u
xge4n mid4 en vss vss sg13_lv_nmos w=1u l=0.13u
xgi4p g4 nand4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgi4n g4 nand4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* base cell, closed while en is high
* sets the top of the range near 6.2 ghz once the bank is extracted
xcabase a nabase cap_cmim w=6u l=6u
xswbase nabase en nbbase vss sg13_lv_nmos w=14.4u l=0.13u ng=2
xcbbase b nbbase cap_cmim w=6u l=6u
xrpabase nabase vss vss rppd w=0.5u l=33u
xrpbbase nbbase vss vss rppd w=0.5u l=33u

* bit 0, 1 unit cell
* two cmim of about 11 ff in series, 4 ff a cell once the open switch and the inner nodes are counted
* about 17 kohm pull-downs hold the inner nodes at ground and load an open cell a little
xca0_0 a na0_0 cap_cmim w=2.7u l=2.7u
xsw0_0 na0_0 g0 nb0_0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb0_0 b nb0_0 cap_cmim w=2.7u l=2.7u
xrpa0_0 na0_0 vss vss rppd w=0.5u l=33u
xrpb0_0 nb0_0 vss vss rppd w=0.5u l=33u

* bit 1, 2 unit cells
xca1_0 a na1_0 cap_cmim w=2.7u l=2.7u
xsw1_0 na1_0 g1 nb1_0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb1_0 b nb1_0 cap_cmim w=2.7u l=2.7u
xrpa1_0 na1_0 vss vss rppd w=0.5u l=33u
xrpb1_0 nb1_0 vss vss rppd w=0.5u l=33u
xca1_1 a na1_1 cap_cmim w=2.7u l=2.7u
xsw1_1 na1_1 g1 nb1_1 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb1_1 b nb1_1 cap_cmim w=2.7u l=2.7u
xrpa1_1 na1_1 vss vss rppd w=0.5u l=33u
xrpb1_1 nb1_1 vss vss rppd w=0.5u l=33u

* bit 2, 4 unit cells
xca2_0 a na2_0 cap_cmim w=2.7u l=2.7u
xsw2_0 na2_0 g2 nb2_0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb2_0 b nb2_0 cap_cmim w=2.7u l=2.7u
xrpa2_0 na2_0 vss vss rppd w=0.5u l=33u
xrpb2_0 nb2_0 vss vss rppd w=0.5u l=33u
xca2_1 a na2_1 cap_cmim w=2.7u l=2.7u
xsw2_1 na2_1 g2 nb2_1 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb2_1 b nb2_1 cap_cmim w=2.7u l=2.7u
xrpa2_1 na2_1 vss vss rppd w=0.5u l=33u
xrpb2_1 nb2_1 vss vss rppd w=0.5u l=33u
xca2_2 a na2_2 cap_cmim w=2.7u l=2.7u
xsw2_2 na2_2 g2 nb2_2 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb2_2 b nb2_2 cap_cmim w=2.7u l=2.7u
xrpa2_2 na2_2 vss vss rppd w=0.5u l=33u
xrpb2_2 nb2_2 vss vss rppd w=0.5u l=33u
xca2_3 a na2_3 cap_cmim w=2.7u l=2.7u
xsw2_3 na2_3 g2 nb2_3 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb2_3 b nb2_3 cap_cmim w=2.7u l=2.7u
xrpa2_3 na2_3 vss vss rppd w=0.5u l=33u
xrpb2_3 nb2_3 vss vss rppd w=0.5u l=33u

* bit 3, 8 unit cells
xca3_0 a na3_0 cap_cmim w=2.7u l=2.7u
xsw3_0 na3_0 g3 nb3_0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_0 b nb3_0 cap_cmim w=2.7u l=2.7u
xrpa3_0 na3_0 vss vss rppd w=0.5u l=33u
xrpb3_0 nb3_0 vss vss rppd w=0.5u l=33u
xca3_1 a na3_1 cap_cmim w=2.7u l=2.7u
xsw3_1 na3_1 g3 nb3_1 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_1 b nb3_1 cap_cmim w=2.7u l=2.7u
xrpa3_1 na3_1 vss vss rppd w=0.5u l=33u
xrpb3_1 nb3_1 vss vss rppd w=0.5u l=33u
xca3_2 a na3_2 cap_cmim w=2.7u l=2.7u
xsw3_2 na3_2 g3 nb3_2 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_2 b nb3_2 cap_cmim w=2.7u l=2.7u
xrpa3_2 na3_2 vss vss rppd w=0.5u l=33u
xrpb3_2 nb3_2 vss vss rppd w=0.5u l=33u
xca3_3 a na3_3 cap_cmim w=2.7u l=2.7u
xsw3_3 na3_3 g3 nb3_3 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_3 b nb3_3 cap_cmim w=2.7u l=2.7u
xrpa3_3 na3_3 vss vss rppd w=0.5u l=33u
xrpb3_3 nb3_3 vss vss rppd w=0.5u l=33u
xca3_4 a na3_4 cap_cmim w=2.7u l=2.7u
xsw3_4 na3_4 g3 nb3_4 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_4 b nb3_4 cap_cmim w=2.7u l=2.7u
xrpa3_4 na3_4 vss vss rppd w=0.5u l=33u
xrpb3_4 nb3_4 vss vss rppd w=0.5u l=33u
xca3_5 a na3_5 cap_cmim w=2.7u l=2.7u
xsw3_5 na3_5 g3 nb3_5 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_5 b nb3_5 cap_cmim w=2.7u l=2.7u
xrpa3_5 na3_5 vss vss rppd w=0.5u l=33u
xrpb3_5 nb3_5 vss vss rppd w=0.5u l=33u
xca3_6 a na3_6 cap_cmim w=2.7u l=2.7u
xsw3_6 na3_6 g3 nb3_6 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_6 b nb3_6 cap_cmim w=2.7u l=2.7u
xrpa3_6 na3_6 vss vss rppd w=0.5u l=33u
xrpb3_6 nb3_6 vss vss rppd w=0.5u l=33u
xca3_7 a na3_7 cap_cmim w=2.7u l=2.7u
xsw3_7 na3_7 g3 nb3_7 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb3_7 b nb3_7 cap_cmim w=2.7u l=2.7u
xrpa3_7 na3_7 vss vss rppd w=0.5u l=33u
xrpb3_7 nb3_7 vss vss rppd w=0.5u l=33u

* bit 4, 16 unit cells
xca4_00 a na4_00 cap_cmim w=2.7u l=2.7u
xsw4_00 na4_00 g4 nb4_00 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_00 b nb4_00 cap_cmim w=2.7u l=2.7u
xrpa4_00 na4_00 vss vss rppd w=0.5u l=33u
xrpb4_00 nb4_00 vss vss rppd w=0.5u l=33u
xca4_01 a na4_01 cap_cmim w=2.7u l=2.7u
xsw4_01 na4_01 g4 nb4_01 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_01 b nb4_01 cap_cmim w=2.7u l=2.7u
xrpa4_01 na4_01 vss vss rppd w=0.5u l=33u
xrpb4_01 nb4_01 vss vss rppd w=0.5u l=33u
xca4_02 a na4_02 cap_cmim w=2.7u l=2.7u
xsw4_02 na4_02 g4 nb4_02 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_02 b nb4_02 cap_cmim w=2.7u l=2.7u
xrpa4_02 na4_02 vss vss rppd w=0.5u l=33u
xrpb4_02 nb4_02 vss vss rppd w=0.5u l=33u
xca4_03 a na4_03 cap_cmim w=2.7u l=2.7u
xsw4_03 na4_03 g4 nb4_03 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_03 b nb4_03 cap_cmim w=2.7u l=2.7u
xrpa4_03 na4_03 vss vss rppd w=0.5u l=33u
xrpb4_03 nb4_03 vss vss rppd w=0.5u l=33u
xca4_04 a na4_04 cap_cmim w=2.7u l=2.7u
xsw4_04 na4_04 g4 nb4_04 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_04 b nb4_04 cap_cmim w=2.7u l=2.7u
xrpa4_04 na4_04 vss vss rppd w=0.5u l=33u
xrpb4_04 nb4_04 vss vss rppd w=0.5u l=33u
xca4_05 a na4_05 cap_cmim w=2.7u l=2.7u
xsw4_05 na4_05 g4 nb4_05 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_05 b nb4_05 cap_cmim w=2.7u l=2.7u
xrpa4_05 na4_05 vss vss rppd w=0.5u l=33u
xrpb4_05 nb4_05 vss vss rppd w=0.5u l=33u
xca4_06 a na4_06 cap_cmim w=2.7u l=2.7u
xsw4_06 na4_06 g4 nb4_06 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_06 b nb4_06 cap_cmim w=2.7u l=2.7u
xrpa4_06 na4_06 vss vss rppd w=0.5u l=33u
xrpb4_06 nb4_06 vss vss rppd w=0.5u l=33u
xca4_07 a na4_07 cap_cmim w=2.7u l=2.7u
xsw4_07 na4_07 g4 nb4_07 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_07 b nb4_07 cap_cmim w=2.7u l=2.7u
xrpa4_07 na4_07 vss vss rppd w=0.5u l=33u
xrpb4_07 nb4_07 vss vss rppd w=0.5u l=33u
xca4_08 a na4_08 cap_cmim w=2.7u l=2.7u
xsw4_08 na4_08 g4 nb4_08 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_08 b nb4_08 cap_cmim w=2.7u l=2.7u
xrpa4_08 na4_08 vss vss rppd w=0.5u l=33u
xrpb4_08 nb4_08 vss vss rppd w=0.5u l=33u
xca4_09 a na4_09 cap_cmim w=2.7u l=2.7u
xsw4_09 na4_09 g4 nb4_09 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_09 b nb4_09 cap_cmim w=2.7u l=2.7u
xrpa4_09 na4_09 vss vss rppd w=0.5u l=33u
xrpb4_09 nb4_09 vss vss rppd w=0.5u l=33u
xca4_10 a na4_10 cap_cmim w=2.7u l=2.7u
xsw4_10 na4_10 g4 nb4_10 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_10 b nb4_10 cap_cmim w=2.7u l=2.7u
xrpa4_10 na4_10 vss vss rppd w=0.5u l=33u
xrpb4_10 nb4_10 vss vss rppd w=0.5u l=33u
xca4_11 a na4_11 cap_cmim w=2.7u l=2.7u
xsw4_11 na4_11 g4 nb4_11 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_11 b nb4_11 cap_cmim w=2.7u l=2.7u
xrpa4_11 na4_11 vss vss rppd w=0.5u l=33u
xrpb4_11 nb4_11 vss vss rppd w=0.5u l=33u
xca4_12 a na4_12 cap_cmim w=2.7u l=2.7u
xsw4_12 na4_12 g4 nb4_12 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_12 b nb4_12 cap_cmim w=2.7u l=2.7u
xrpa4_12 na4_12 vss vss rppd w=0.5u l=33u
xrpb4_12 nb4_12 vss vss rppd w=0.5u l=33u
xca4_13 a na4_13 cap_cmim w=2.7u l=2.7u
xsw4_13 na4_13 g4 nb4_13 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_13 b nb4_13 cap_cmim w=2.7u l=2.7u
xrpa4_13 na4_13 vss vss rppd w=0.5u l=33u
xrpb4_13 nb4_13 vss vss rppd w=0.5u l=33u
xca4_14 a na4_14 cap_cmim w=2.7u l=2.7u
xsw4_14 na4_14 g4 nb4_14 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_14 b nb4_14 cap_cmim w=2.7u l=2.7u
xrpa4_14 na4_14 vss vss rppd w=0.5u l=33u
xrpb4_14 nb4_14 vss vss rppd w=0.5u l=33u
xca4_15 a na4_15 cap_cmim w=2.7u l=2.7u
xsw4_15 na4_15 g4 nb4_15 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xcb4_15 b nb4_15 cap_cmim w=2.7u l=2.7u
xrpa4_15 na4_15 vss vss rppd w=0.5u l=33u
xrpb4_15 nb4_15 vss vss rppd w=0.5u l=33u

* cross-coupled pair
* wide for a low vdsat, because xpair1 sits between the cascode source level and the tail
xpair1 a ga tail vss sg13_lv_nmos w=68u l=0.13u ng=8
xpair2 b gb tail vss sg13_lv_nmos w=68u l=0.13u ng=8

* gate coupling, large against the pair's gate capacitance so that most of the swing reaches the gates
xccb b ga cap_cmim w=11u l=11u
xcca a gb cap_cmim w=11u l=11u

* gate bias, about 20 kohm to keep the coupling loss small
xrba vb_pair ga vss rppd w=0.5u l=40u
xrbb vb_pair gb vss rppd w=0.5u l=40u
.ends notch_tank
