* notch tail dac: 6-bit binary current steering, common-centroid sinks mirrored from iref
.subckt notch_dac tail vdd vss en d0 d1 d2 d3 d4 d5 iref

* enable
xenip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* en low holds the sinks off
xoffb iref enb vss vss sg13_lv_nmos w=1u l=0.13u

* bit drivers
xinv0p d0b d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv0n d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf0p d0t d0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf0n d0t d0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p d1b d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv1n d1b d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf1p d1t d1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf1n d1t d1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2p d2b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv2n d2b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf2p d2t d2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf2n d2t d2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3p d3b d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv3n d3b d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf3p d3t d3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf3n d3t d3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv4p d4b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv4n d4b d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf4p d4t d4b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf4n d4t d4b vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv5p d5b d5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv5n d5b d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf5p d5t d5b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf5n d5t d5b vss vss sg13_lv_nmos w=0.5u l=0.13u

* fixed half, 32 units
* long sinks for matching, wide for a low vdsat, because the tail leaves them only 0.2 to 0.3 v
xfix00 tail vdd fm00 vss sg13_lv_nmos w=2u l=0.13u
xfsk00 fm00 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix01 tail vdd fm01 vss sg13_lv_nmos w=2u l=0.13u
xfsk01 fm01 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix02 tail vdd fm02 vss sg13_lv_nmos w=2u l=0.13u
xfsk02 fm02 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix03 tail vdd fm03 vss sg13_lv_nmos w=2u l=0.13u
xfsk03 fm03 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix04 tail vdd fm04 vss sg13_lv_nmos w=2u l=0.13u
xfsk04 fm04 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix05 tail vdd fm05 vss sg13_lv_nmos w=2u l=0.13u
xfsk05 fm05 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix06 tail vdd fm06 vss sg13_lv_nmos w=2u l=0.13u
xfsk06 fm06 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix07 tail vdd fm07 vss sg13_lv_nmos w=2u l=0.13u
xfsk07 fm07 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix08 tail vdd fm08 vss sg13_lv_nmos w=2u l=0.13u
xfsk08 fm08 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix09 tail vdd fm09 vss sg13_lv_nmos w=2u l=0.13u
xfsk09 fm09 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix10 tail vdd fm10 vss sg13_lv_nmos w=2u l=0.13u
xfsk10 fm10 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix11 tail vdd fm11 vss sg13_lv_nmos w=2u l=0.13u
xfsk11 fm11 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix12 tail vdd fm12 vss sg13_lv_nmos w=2u l=0.13u
xfsk12 fm12 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix13 tail vdd fm13 vss sg13_lv_nmos w=2u l=0.13u
xfsk13 fm13 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix14 tail vdd fm14 vss sg13_lv_nmos w=2u l=0.13u
xfsk14 fm14 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix15 tail vdd fm15 vss sg13_lv_nmos w=2u l=0.13u
xfsk15 fm15 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix16 tail vdd fm16 vss sg13_lv_nmos w=2u l=0.13u
xfsk16 fm16 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix17 tail vdd fm17 vss sg13_lv_nmos w=2u l=0.13u
xfsk17 fm17 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix18 tail vdd fm18 vss sg13_lv_nmos w=2u l=0.13u
xfsk18 fm18 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix19 tail vdd fm19 vss sg13_lv_nmos w=2u l=0.13u
xfsk19 fm19 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix20 tail vdd fm20 vss sg13_lv_nmos w=2u l=0.13u
xfsk20 fm20 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix21 tail vdd fm21 vss sg13_lv_nmos w=2u l=0.13u
xfsk21 fm21 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix22 tail vdd fm22 vss sg13_lv_nmos w=2u l=0.13u
xfsk22 fm22 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix23 tail vdd fm23 vss sg13_lv_nmos w=2u l=0.13u
xfsk23 fm23 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix24 tail vdd fm24 vss sg13_lv_nmos w=2u l=0.13u
xfsk24 fm24 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix25 tail vdd fm25 vss sg13_lv_nmos w=2u l=0.13u
xfsk25 fm25 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix26 tail vdd fm26 vss sg13_lv_nmos w=2u l=0.13u
xfsk26 fm26 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix27 tail vdd fm27 vss sg13_lv_nmos w=2u l=0.13u
xfsk27 fm27 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix28 tail vdd fm28 vss sg13_lv_nmos w=2u l=0.13u
xfsk28 fm28 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix29 tail vdd fm29 vss sg13_lv_nmos w=2u l=0.13u
xfsk29 fm29 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix30 tail vdd fm30 vss sg13_lv_nmos w=2u l=0.13u
xfsk30 fm30 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xfix31 tail vdd fm31 vss sg13_lv_nmos w=2u l=0.13u
xfsk31 fm31 iref vss vss sg13_lv_nmos w=32u l=1u ng=2

* bit 0, 1 unit steered to tail or to the vdd dump
xon0_0 tail d0t m0_0 vss sg13_lv_nmos w=2u l=0.13u
xdump0_0 vdd d0b m0_0 vss sg13_lv_nmos w=2u l=0.13u
xsk0_0 m0_0 iref vss vss sg13_lv_nmos w=32u l=1u ng=2

* bit 1, 2 units steered to tail or to the vdd dump
xon1_0 tail d1t m1_0 vss sg13_lv_nmos w=2u l=0.13u
xdump1_0 vdd d1b m1_0 vss sg13_lv_nmos w=2u l=0.13u
xsk1_0 m1_0 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon1_1 tail d1t m1_1 vss sg13_lv_nmos w=2u l=0.13u
xdump1_1 vdd d1b m1_1 vss sg13_lv_nmos w=2u l=0.13u
xsk1_1 m1_1 iref vss vss sg13_lv_nmos w=32u l=1u ng=2

* bit 2, 4 units steered to tail or to the vdd dump
xon2_0 tail d2t m2_0 vss sg13_lv_nmos w=2u l=0.13u
xdump2_0 vdd d2b m2_0 vss sg13_lv_nmos w=2u l=0.13u
xsk2_0 m2_0 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon2_1 tail d2t m2_1 vss sg13_lv_nmos w=2u l=0.13u
xdump2_1 vdd d2b m2_1 vss sg13_lv_nmos w=2u l=0.13u
xsk2_1 m2_1 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon2_2 tail d2t m2_2 vss sg13_lv_nmos w=2u l=0.13u
xdump2_2 vdd d2b m2_2 vss sg13_lv_nmos w=2u l=0.13u
xsk2_2 m2_2 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon2_3 tail d2t m2_3 vss sg13_lv_nmos w=2u l=0.13u
xdump2_3 vdd d2b m2_3 vss sg13_lv_nmos w=2u l=0.13u
xsk2_3 m2_3 iref vss vss sg13_lv_nmos w=32u l=1u ng=2

* bit 3, 8 units steered to tail or to the vdd dump
xon3_0 tail d3t m3_0 vss sg13_lv_nmos w=2u l=0.13u
xdump3_0 vdd d3b m3_0 vss sg13_lv_nmos w=2u l=0.13u
xsk3_0 m3_0 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_1 tail d3t m3_1 vss sg13_lv_nmos w=2u l=0.13u
xdump3_1 vdd d3b m3_1 vss sg13_lv_nmos w=2u l=0.13u
xsk3_1 m3_1 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_2 tail d3t m3_2 vss sg13_lv_nmos w=2u l=0.13u
xdump3_2 vdd d3b m3_2 vss sg13_lv_nmos w=2u l=0.13u
xsk3_2 m3_2 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_3 tail d3t m3_3 vss sg13_lv_nmos w=2u l=0.13u
xdump3_3 vdd d3b m3_3 vss sg13_lv_nmos w=2u l=0.13u
xsk3_3 m3_3 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_4 tail d3t m3_4 vss sg13_lv_nmos w=2u l=0.13u
xdump3_4 vdd d3b m3_4 vss sg13_lv_nmos w=2u l=0.13u
xsk3_4 m3_4 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_5 tail d3t m3_5 vss sg13_lv_nmos w=2u l=0.13u
xdump3_5 vdd d3b m3_5 vss sg13_lv_nmos w=2u l=0.13u
xsk3_5 m3_5 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_6 tail d3t m3_6 vss sg13_lv_nmos w=2u l=0.13u
xdump3_6 vdd d3b m3_6 vss sg13_lv_nmos w=2u l=0.13u
xsk3_6 m3_6 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon3_7 tail d3t m3_7 vss sg13_lv_nmos w=2u l=0.13u
xdump3_7 vdd d3b m3_7 vss sg13_lv_nmos w=2u l=0.13u
xsk3_7 m3_7 iref vss vss sg13_lv_nmos w=32u l=1u ng=2

* bit 4, 16 units steered to tail or to the vdd dump
xon4_00 tail d4t m4_00 vss sg13_lv_nmos w=2u l=0.13u
xdump4_00 vdd d4b m4_00 vss sg13_lv_nmos w=2u l=0.13u
xsk4_00 m4_00 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_01 tail d4t m4_01 vss sg13_lv_nmos w=2u l=0.13u
xdump4_01 vdd d4b m4_01 vss sg13_lv_nmos w=2u l=0.13u
xsk4_01 m4_01 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_02 tail d4t m4_02 vss sg13_lv_nmos w=2u l=0.13u
xdump4_02 vdd d4b m4_02 vss sg13_lv_nmos w=2u l=0.13u
xsk4_02 m4_02 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_03 tail d4t m4_03 vss sg13_lv_nmos w=2u l=0.13u
xdump4_03 vdd d4b m4_03 vss sg13_lv_nmos w=2u l=0.13u
xsk4_03 m4_03 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_04 tail d4t m4_04 vss sg13_lv_nmos w=2u l=0.13u
xdump4_04 vdd d4b m4_04 vss sg13_lv_nmos w=2u l=0.13u
xsk4_04 m4_04 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_05 tail d4t m4_05 vss sg13_lv_nmos w=2u l=0.13u
xdump4_05 vdd d4b m4_05 vss sg13_lv_nmos w=2u l=0.13u
xsk4_05 m4_05 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_06 tail d4t m4_06 vss sg13_lv_nmos w=2u l=0.13u
xdump4_06 vdd d4b m4_06 vss sg13_lv_nmos w=2u l=0.13u
xsk4_06 m4_06 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_07 tail d4t m4_07 vss sg13_lv_nmos w=2u l=0.13u
xdump4_07 vdd d4b m4_07 vss sg13_lv_nmos w=2u l=0.13u
xsk4_07 m4_07 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_08 tail d4t m4_08 vss sg13_lv_nmos w=2u l=0.13u
xdump4_08 vdd d4b m4_08 vss sg13_lv_nmos w=2u l=0.13u
xsk4_08 m4_08 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_09 tail d4t m4_09 vss sg13_lv_nmos w=2u l=0.13u
xdump4_09 vdd d4b m4_09 vss sg13_lv_nmos w=2u l=0.13u
xsk4_09 m4_09 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_10 tail d4t m4_10 vss sg13_lv_nmos w=2u l=0.13u
xdump4_10 vdd d4b m4_10 vss sg13_lv_nmos w=2u l=0.13u
xsk4_10 m4_10 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_11 tail d4t m4_11 vss sg13_lv_nmos w=2u l=0.13u
xdump4_11 vdd d4b m4_11 vss sg13_lv_nmos w=2u l=0.13u
xsk4_11 m4_11 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_12 tail d4t m4_12 vss sg13_lv_nmos w=2u l=0.13u
xdump4_12 vdd d4b m4_12 vss sg13_lv_nmos w=2u l=0.13u
xsk4_12 m4_12 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_13 tail d4t m4_13 vss sg13_lv_nmos w=2u l=0.13u
xdump4_13 vdd d4b m4_13 vss sg13_lv_nmos w=2u l=0.13u
xsk4_13 m4_13 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_14 tail d4t m4_14 vss sg13_lv_nmos w=2u l=0.13u
xdump4_14 vdd d4b m4_14 vss sg13_lv_nmos w=2u l=0.13u
xsk4_14 m4_14 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon4_15 tail d4t m4_15 vss sg13_lv_nmos w=2u l=0.13u
xdump4_15 vdd d4b m4_15 vss sg13_lv_nmos w=2u l=0.13u
xsk4_15 m4_15 iref vss vss sg13_lv_nmos w=32u l=1u ng=2

* bit 5, 32 units steered to tail or to the vdd dump
xon5_00 tail d5t m5_00 vss sg13_lv_nmos w=2u l=0.13u
xdump5_00 vdd d5b m5_00 vss sg13_lv_nmos w=2u l=0.13u
xsk5_00 m5_00 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_01 tail d5t m5_01 vss sg13_lv_nmos w=2u l=0.13u
xdump5_01 vdd d5b m5_01 vss sg13_lv_nmos w=2u l=0.13u
xsk5_01 m5_01 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_02 tail d5t m5_02 vss sg13_lv_nmos w=2u l=0.13u
xdump5_02 vdd d5b m5_02 vss sg13_lv_nmos w=2u l=0.13u
xsk5_02 m5_02 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_03 tail d5t m5_03 vss sg13_lv_nmos w=2u l=0.13u
xdump5_03 vdd d5b m5_03 vss sg13_lv_nmos w=2u l=0.13u
xsk5_03 m5_03 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_04 tail d5t m5_04 vss sg13_lv_nmos w=2u l=0.13u
xdump5_04 vdd d5b m5_04 vss sg13_lv_nmos w=2u l=0.13u
xsk5_04 m5_04 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_05 tail d5t m5_05 vss sg13_lv_nmos w=2u l=0.13u
xdump5_05 vdd d5b m5_05 vss sg13_lv_nmos w=2u l=0.13u
xsk5_05 m5_05 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_06 tail d5t m5_06 vss sg13_lv_nmos w=2u l=0.13u
xdump5_06 vdd d5b m5_06 vss sg13_lv_nmos w=2u l=0.13u
xsk5_06 m5_06 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_07 tail d5t m5_07 vss sg13_lv_nmos w=2u l=0.13u
xdump5_07 vdd d5b m5_07 vss sg13_lv_nmos w=2u l=0.13u
xsk5_07 m5_07 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_08 tail d5t m5_08 vss sg13_lv_nmos w=2u l=0.13u
xdump5_08 vdd d5b m5_08 vss sg13_lv_nmos w=2u l=0.13u
xsk5_08 m5_08 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_09 tail d5t m5_09 vss sg13_lv_nmos w=2u l=0.13u
xdump5_09 vdd d5b m5_09 vss sg13_lv_nmos w=2u l=0.13u
xsk5_09 m5_09 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_10 tail d5t m5_10 vss sg13_lv_nmos w=2u l=0.13u
xdump5_10 vdd d5b m5_10 vss sg13_lv_nmos w=2u l=0.13u
xsk5_10 m5_10 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_11 tail d5t m5_11 vss sg13_lv_nmos w=2u l=0.13u
xdump5_11 vdd d5b m5_11 vss sg13_lv_nmos w=2u l=0.13u
xsk5_11 m5_11 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_12 tail d5t m5_12 vss sg13_lv_nmos w=2u l=0.13u
xdump5_12 vdd d5b m5_12 vss sg13_lv_nmos w=2u l=0.13u
xsk5_12 m5_12 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_13 tail d5t m5_13 vss sg13_lv_nmos w=2u l=0.13u
xdump5_13 vdd d5b m5_13 vss sg13_lv_nmos w=2u l=0.13u
xsk5_13 m5_13 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_14 tail d5t m5_14 vss sg13_lv_nmos w=2u l=0.13u
xdump5_14 vdd d5b m5_14 vss sg13_lv_nmos w=2u l=0.13u
xsk5_14 m5_14 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_15 tail d5t m5_15 vss sg13_lv_nmos w=2u l=0.13u
xdump5_15 vdd d5b m5_15 vss sg13_lv_nmos w=2u l=0.13u
xsk5_15 m5_15 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_16 tail d5t m5_16 vss sg13_lv_nmos w=2u l=0.13u
xdump5_16 vdd d5b m5_16 vss sg13_lv_nmos w=2u l=0.13u
xsk5_16 m5_16 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_17 tail d5t m5_17 vss sg13_lv_nmos w=2u l=0.13u
xdump5_17 vdd d5b m5_17 vss sg13_lv_nmos w=2u l=0.13u
xsk5_17 m5_17 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_18 tail d5t m5_18 vss sg13_lv_nmos w=2u l=0.13u
xdump5_18 vdd d5b m5_18 vss sg13_lv_nmos w=2u l=0.13u
xsk5_18 m5_18 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_19 tail d5t m5_19 vss sg13_lv_nmos w=2u l=0.13u
xdump5_19 vdd d5b m5_19 vss sg13_lv_nmos w=2u l=0.13u
xsk5_19 m5_19 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_20 tail d5t m5_20 vss sg13_lv_nmos w=2u l=0.13u
xdump5_20 vdd d5b m5_20 vss sg13_lv_nmos w=2u l=0.13u
xsk5_20 m5_20 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_21 tail d5t m5_21 vss sg13_lv_nmos w=2u l=0.13u
xdump5_21 vdd d5b m5_21 vss sg13_lv_nmos w=2u l=0.13u
xsk5_21 m5_21 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_22 tail d5t m5_22 vss sg13_lv_nmos w=2u l=0.13u
xdump5_22 vdd d5b m5_22 vss sg13_lv_nmos w=2u l=0.13u
xsk5_22 m5_22 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_23 tail d5t m5_23 vss sg13_lv_nmos w=2u l=0.13u
xdump5_23 vdd d5b m5_23 vss sg13_lv_nmos w=2u l=0.13u
xsk5_23 m5_23 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_24 tail d5t m5_24 vss sg13_lv_nmos w=2u l=0.13u
xdump5_24 vdd d5b m5_24 vss sg13_lv_nmos w=2u l=0.13u
xsk5_24 m5_24 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_25 tail d5t m5_25 vss sg13_lv_nmos w=2u l=0.13u
xdump5_25 vdd d5b m5_25 vss sg13_lv_nmos w=2u l=0.13u
xsk5_25 m5_25 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_26 tail d5t m5_26 vss sg13_lv_nmos w=2u l=0.13u
xdump5_26 vdd d5b m5_26 vss sg13_lv_nmos w=2u l=0.13u
xsk5_26 m5_26 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_27 tail d5t m5_27 vss sg13_lv_nmos w=2u l=0.13u
xdump5_27 vdd d5b m5_27 vss sg13_lv_nmos w=2u l=0.13u
xsk5_27 m5_27 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_28 tail d5t m5_28 vss sg13_lv_nmos w=2u l=0.13u
xdump5_28 vdd d5b m5_28 vss sg13_lv_nmos w=2u l=0.13u
xsk5_28 m5_28 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_29 tail d5t m5_29 vss sg13_lv_nmos w=2u l=0.13u
xdump5_29 vdd d5b m5_29 vss sg13_lv_nmos w=2u l=0.13u
xsk5_29 m5_29 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_30 tail d5t m5_30 vss sg13_lv_nmos w=2u l=0.13u
xdump5_30 vdd d5b m5_30 vss sg13_lv_nmos w=2u l=0.13u
xsk5_30 m5_30 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
xon5_31 tail d5t m5_31 vss sg13_lv_nmos w=2u l=0.13u
xdump5_31 vdd d5b m5_31 vss sg13_lv_nmos w=2u l=0.13u
xsk5_31 m5_31 iref vss vss sg13_lv_nmos w=32u l=1u ng=2
.ends notch_dac
