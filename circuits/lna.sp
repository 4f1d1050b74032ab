* lna: inductively degenerated cascode, gate-coil input match
.subckt lna rfin rfout x vdd vss vb_lna vb_cas

* pad and esd load, estimate
cpad rfin vss 100f

* input match
* large so that it adds little reactance and lg stays short
xcac rfin gin cap_cmim w=70u l=70u
* lg plus ls near 3.65 nh centres the match at 3.85 ghz with the pad inside it
xlg gin g coil l=3.2n
* small trim of the input resonance; more cmim here lowers gm over ctotal and costs noise
xcgs g s cap_cmim w=6u l=6u
* real part near 55 ohm at gm1 near 65 ms
xls s vss coil l=0.45n

* cascode
* wide for gm/id near 10 at 6.5 ma
xm1 x g s vss sg13_lv_nmos w=300u l=0.13u ng=60
* wide at a low current density, so x sits near 0.47 v at ss_hot, gm2 near 40 ms
xm2 rfout gcas x vss sg13_lv_nmos w=260u l=0.13u ng=52

* cascode gate
* held at a fixed level, so that x and the notch's headroom do not follow vdd
* about 2 kohm into 10 pf filters the bias pin's noise far below the band and holds the gate near ground in the band
xrcas vb_cas gcas vss rppd w=0.5u l=3.5u
xccas1 gcas vss cap_cmim w=58u l=58u
xccas2 gcas vss cap_cmim w=58u l=58u
* about 280 ohm, carries 2.5 ma past xm2 at tt, so xm1 runs at 6.5 ma while gm2 stays low
xrbl vdd x vss rppd w=4u l=3u

* load
* resonates with the mixer, buffer and drain capacitance near 3.8 ghz
xld vdd rfout coil l=5n
* about 680 ohm, sets the load q near 2.5 for the band
xrl rfout vdd vss rppd w=2u l=5u
* own decoupling, kept apart from the notch return
xcdec vdd vss cap_cmim w=40u l=40u

* bias replica
* 1/30 of xm1 by width, 1/26 by current, about 0.25 ma from vb_lna
xrrep vb_lna rep vss rppd w=1u l=9u
xm3 rep rep vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xcrep rep vss cap_cmim w=20u l=20u
* high enough to add little noise at the input node
xrbias rep gin vss rppd w=0.5u l=10u
.ends lna
