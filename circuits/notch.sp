* q-enhanced series notch from the cascode source to the decoupled supply
.subckt notch x vdd vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vb_pair vb_dac vb_cas
xl1 x a coil l=1.7n
* the bank's switch drivers run from the cascode gate's fixed level, so the switches' on-resistance,
* and with it the loop loss, does not follow vdd; static cmos draws no current from that pin
xtank a b tail vb_cas vss en c0 c1 c2 c3 c4 vb_pair notch_tank
xl2 b vdd coil l=1.7n
xdac tail vdd vss en d0 d1 d2 d3 d4 d5 iref notch_dac
* the reference runs whatever en is, so that en only releases the dac's sinks; a reference started by en
* overshot the tail by 2.5 times and set off a burst of 1.8 v across the bank at tt
xref iref vdd vss vdd vb_dac vb_pair notch_ref

* own decoupling for the l2 return, kept apart from the load coil's
xcdec1 vdd vss cap_cmim w=30u l=30u
xcdec2 vdd vss cap_cmim w=30u l=30u

* routing outside the drawn core, estimates
cwire_a a vss 10f
cwire_b b vss 10f
cwire_tail tail vss 20f
cwire_iref iref vss 10f
.ends notch
