* gienotch with the serial trim interface on its code pins
.include ../circuits/notch.sp
.include ../circuits/gienotch.sp

* bias pin levels, each through 50 ohm
.include levels.sp

xdut rfin rfout bufout vdd vddb 0 en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vb_lna vb_cas vb_pair vb_dac vb_buf gienotch

* supplies, source, loads and bias pins
.include board.sp

* the bench adds the interface (d_cosim on the compiled rtl) and its spi master (a d_source), with outputs
* en_q, c4_q to c0_q and d5_q to d0_q

* output cells of the interface, as unit levels with the edges of a small flop driving the pin's wire
.model out_cell dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
aout [en_q c4_q c3_q c2_q c1_q c0_q d5_q d4_q d3_q d2_q d1_q d0_q]
+ [en_l c4_l c3_l c2_l c1_l c0_l d5_l d4_l d3_l d2_l d1_l d0_l] out_cell

* code pins at vdd levels: the unit sources hold them for the tester's .ac readings, and with vserial at 1
* and the unit sources at 0 the interface drives them
vserial serial 0 dc 0
venu enu 0 dc 1
een en 0 value={vdd*(v(enu)+v(serial)*v(en_l))}
vc0u c0u 0 dc 0
ec0 c0 0 value={vdd*(v(c0u)+v(serial)*v(c0_l))}
vc1u c1u 0 dc 0
ec1 c1 0 value={vdd*(v(c1u)+v(serial)*v(c1_l))}
vc2u c2u 0 dc 0
ec2 c2 0 value={vdd*(v(c2u)+v(serial)*v(c2_l))}
vc3u c3u 0 dc 0
ec3 c3 0 value={vdd*(v(c3u)+v(serial)*v(c3_l))}
vc4u c4u 0 dc 1
ec4 c4 0 value={vdd*(v(c4u)+v(serial)*v(c4_l))}
vd0u d0u 0 dc 0
ed0 d0 0 value={vdd*(v(d0u)+v(serial)*v(d0_l))}
vd1u d1u 0 dc 0
ed1 d1 0 value={vdd*(v(d1u)+v(serial)*v(d1_l))}
vd2u d2u 0 dc 0
ed2 d2 0 value={vdd*(v(d2u)+v(serial)*v(d2_l))}
vd3u d3u 0 dc 0
ed3 d3 0 value={vdd*(v(d3u)+v(serial)*v(d3_l))}
vd4u d4u 0 dc 0
ed4 d4 0 value={vdd*(v(d4u)+v(serial)*v(d4_l))}
vd5u d5u 0 dc 1
ed5 d5 0 value={vdd*(v(d5u)+v(serial)*v(d5_l))}
