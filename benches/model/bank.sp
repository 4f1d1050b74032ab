* notch tank with an ideal sink on its tail, for the bank's change with cap code at a fixed pair bias
.include ../levels.sp
xtank a b tail vb_cas 0 en c0 c1 c2 c3 c4 vb_pair notch_tank

* tail wire estimate of the notch
cwire_tail tail 0 {cwire_tail}

va a 0 dc {v_a} ac 1
vb b 0 dc {vdd} ac 0
itail tail 0 dc {i_tail}

vsup vdd 0 {vdd}
rb_pair vb_pair vbs_pair 50
rb_cas vb_cas vbs_cas 50
vbs_cas vbs_cas 0 {vb_cas_v}
vbs_pair vbs_pair 0 {vb_pair_v}

* code pins as unit sources scaled to cmos levels, changed by alter; cap code 16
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
