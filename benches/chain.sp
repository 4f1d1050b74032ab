* gienotch with its loads, supplies, bias and code pins
.include ../circuits/notch.sp
.include ../circuits/gienotch.sp

* bias pin levels, each through 50 ohm
.include levels.sp

xdut rfin rfout bufout vdd vddb 0 en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vb_lna vb_cas vb_pair vb_dac vb_buf gienotch

* supplies, source, loads and bias pins
.include board.sp

* code pins: a unit source (0 or 1) scaled to a CMOS level; codes change by alter on the unit source
* defaults: notch on, cap code 16, dac midscale 32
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
