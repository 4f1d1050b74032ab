* notch dac reference: ptat over rppd plus vgs over rppd, summed into the dac's sink diode
.subckt notch_ref iref vdd vss en vb_dac vb_pair

* enable
xenip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* constant-gm reference, ptat over rppd
* long and wide so both devices stay in weak inversion
* l=4u cuts the rise of the ptat voltage from ss to ff from 21% to 14% (dibl)
xref1 ref ref vss vss sg13_lv_nmos w=120u l=4u ng=12
xref2 mir ref deg vss sg13_lv_nmos w=480u l=4u ng=48
xrdeg deg vss vss rppd w=0.5u l=32u
* long pmos mirror at a higher overdrive, so that its mismatch does not set the reference
xmir1 mir mir vdd vdd sg13_lv_pmos w=2u l=2u
xmir2 ref mir vdd vdd sg13_lv_pmos w=2u l=2u

* start-up from vb_dac
* kick follows vb_dac while the reference is dead and is pulled low once ref carries current
xkickup kick vss vb_dac vb_dac sg13_lv_pmos w=0.5u l=4u
xkickdn kick ref vss vss sg13_lv_nmos w=120u l=4u ng=12
xstart mir kick st vss sg13_lv_nmos w=1u l=0.5u
xsten st en vss vss sg13_lv_nmos w=1u l=0.13u

* vgs over rppd reference, about 10 ua
* its vgs rises at ss and falls at ff, which cancels most of rppd's corner spread
xvgs1 h g vss vss sg13_lv_nmos w=2u l=1u
xrc g vss vss rppd w=0.5u l=80u
* wide, so h stays low enough for xpc2 at 1.08 v and -20 c and its own drain keeps 50 mv of margin there
xvgs2 p h g vss sg13_lv_nmos w=80u l=0.5u ng=16
* wide for a low vsg, which lifts p and leaves xvgs2 its drain headroom at 1.08 v and -20 c
xpc1 p p vdd vdd sg13_lv_pmos w=96u l=2u ng=12
xpc2 h p vdd vdd sg13_lv_pmos w=96u l=2u ng=12

* own start-up, because this loop can rest dead while the ptat loop runs
xkick2up kick2 vss vb_dac vb_dac sg13_lv_pmos w=0.5u l=4u
xkick2dn kick2 g vss vss sg13_lv_nmos w=8u l=1u
xstart2 p kick2 st2 vss sg13_lv_nmos w=1u l=0.5u
xsten2 st2 en vss vss sg13_lv_nmos w=1u l=0.13u

* en low holds both references off
xoffp mir en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffn ref enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffp2 p en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffn2 h enb vss vss sg13_lv_nmos w=1u l=0.13u

* sum into the dac's sink diode of four units, about two thirds ptat and one third vgs over r at tt
* the ptat part alone spreads 1.6 to 1 from ff_cold to ss_cold; the mix holds midscale near the pair's need
xmir3 iref mir vdd vdd sg13_lv_pmos w=30.7u l=2u ng=5
xmirc3 iref p vdd vdd sg13_lv_pmos w=224.4u l=2u ng=30

* sink diode of four dac units, cascoded by a replica of the pair at the pair's current density
* and a replica of the steering switch, so that it sits at the tail's level as the sinks do
xcas iref vb_pair cas vss sg13_lv_nmos w=8u l=0.13u
xcsw cas vdd dref vss sg13_lv_nmos w=8u l=0.13u
xdiode dref iref vss vss sg13_lv_nmos w=128u l=1u ng=8
.ends notch_ref
