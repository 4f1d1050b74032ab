* test cells for the output-current search: one dac of nmos drains, units in a subcircuit of their own
.subckt dac_unit out bias vss
xsw out bias m vss sg13_lv_nmos w=2u l=0.13u
xsink m bias vss vss sg13_lv_nmos w=16u l=1u
.ends dac_unit

.subckt test_dac tail vdd vss bias
* two plain drains, one split over a continuation line
xfix0 tail vdd m0 vss sg13_lv_nmos w=2u l=0.13u
xfix1 tail vdd
+ m1 vss sg13_lv_nmos w=2u l=0.13u
xsk0 m0 bias vss vss sg13_lv_nmos w=16u l=1u
xsk1 m1 bias vss vss sg13_lv_nmos w=16u l=1u

* a unit whose own port carries the tail
xu0 tail bias vss dac_unit
xu1 vdd bias vss dac_unit

* no dc current on the tail from a gate, a bulk or a capacitor
xgate vdd tail vss vss sg13_lv_nmos w=1u l=0.13u
xbulk vdd vdd vss tail sg13_lv_nmos w=1u l=0.13u
cwire tail vss 20f
xcdec tail vss cap_cmim w=10u l=10u
.ends test_dac

.subckt pmos_dac tail vdd
xp tail vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pmos_dac

.subckt resistor_dac tail vss
xn tail vdd vss vss sg13_lv_nmos w=1u l=0.13u
xr tail vss vss rppd w=0.5u l=10u
.ends resistor_dac

.subckt source_dac tail vss
xn vss tail tail vss sg13_lv_nmos w=1u l=0.13u
xm vdd vdd tail vss sg13_lv_nmos w=1u l=0.13u
.ends source_dac

.subckt empty_dac tail vss
xn vss tail vss vss sg13_lv_nmos w=1u l=0.13u
.ends empty_dac
