* notch tank with its dac and reference on the tail, both ports held at their dc levels in the chain
.include ../levels.sp
xtank a b tail vb_cas 0 en c0 c1 c2 c3 c4 vb_pair notch_tank
xdac dac_tail vdd 0 en d0 d1 d2 d3 d4 d5 iref notch_dac
xref iref vdd 0 vdd vb_dac vb_pair notch_ref
vtail tail dac_tail 0

* wire estimates of the notch
cwire_tail tail 0 {cwire_tail}
cwire_iref iref 0 {cwire_iref}

va a 0 dc {v_a} ac 1
vb b 0 dc {vdd} ac 0

vsup vdd 0 {vdd}
rb_pair vb_pair vbs_pair 50
rb_cas vb_cas vbs_cas 50
vbs_cas vbs_cas 0 {vb_cas_v}
rb_dac vb_dac vbs_dac 50
vbs_pair vbs_pair 0 {vb_pair_v}
vbs_dac vbs_dac 0 {vb_dac_v}

* code pins as unit sources scaled to cmos levels, changed by alter; cap code 16, dac midscale
venu enu 0 dc 1
een en 0 enu 0 {vdd}
vc0u c0u 0 dc 0
ec0 c0 0 c0u 0 {vdd}
vc1u c1u 0 dc 0
ec1 c1 0 c1u 0 {vdd}
vc2u c2u 0 dc 0
ec2 c2 0 c2u 0 {vdd}
vc3u c3u 0 dc 0
ec3 c3 0 c3u 0 {vdd}
vc4u c4u 0 dc 1
ec4 c4 0 c4u 0 {vdd}
vd0u d0u 0 dc 0
ed0 d0 0 d0u 0 {vdd}
vd1u d1u 0 dc 0
ed1 d1 0 d1u 0 {vdd}
vd2u d2u 0 dc 0
ed2 d2 0 d2u 0 {vdd}
vd3u d3u 0 dc 0
ed3 d3 0 d3u 0 {vdd}
vd4u d4u 0 dc 0
ed4 d4 0 d4u 0 {vdd}
vd5u d5u 0 dc 1
ed5 d5 0 d5u 0 {vdd}
