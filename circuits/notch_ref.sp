* notch dac reference: ptat over rppd plus vgs over rppd, summed into the dac's sink diode
.subckt notch_ref iref vdd vss en vb_dac vb_pair

* enable
xenip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* constant-gm reference, ptat over rppd
* long, in weak inversion; narrow enough that xref1's own vgs stays above 4 vt at ff and 85 c,
* where a wider diode left the saturation of weak inversion and steepened the ptat slope at ff
xref1 ref ref vss vss sg13_lv_nmos w=30u l=4u ng=3
xref2 rc2 ref deg vss sg13_lv_nmos w=120u l=4u ng=12
xrdeg deg vss vss rppd w=0.5u l=32u
* cascode of xref2 from the vgs loop's g node, which holds xref2's drain near xref1's level at every
* supply; without it the dibl of xref2 moved the ptat current by 8 % from 1.08 to 1.32 v
xcref mir g rc2 vss sg13_lv_nmos w=80u l=0.5u ng=8
* long pmos mirror at a higher overdrive, so that its mismatch does not set the reference
* two fingers, so that mir sits high enough for xcref to keep 50 mv out of triode at 1.08 v and 85 c
xmir1 mir mir vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmir2 ref mir vdd vdd sg13_lv_pmos w=4u l=2u ng=2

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

* sum into the dac's sink diode of four units, 56 % ptat and 44 % vgs over r at tt
* the mix sets the temperature slope of midscale to the pair's need, about -9 % at -20 c and +15 % at 85 c
* output fingers have the width of their diodes' fingers, because the kit's mirror ratio is not linear in finger width
* 2 um long: at 5 um the outputs' 40 pf of gate held the tail 1 % high for over a microsecond after en
xmir3 iref mir vdd vdd sg13_lv_pmos w=52u l=2u ng=26
xmirc3 iref p vdd vdd sg13_lv_pmos w=272u l=2u ng=34

* sink diode of four dac units, cascoded by a replica of the pair at the pair's current density
* and a replica of the steering switch, so that it sits at the tail's level as the sinks do
xcas iref vb_pair cas vss sg13_lv_nmos w=8u l=0.13u
xcsw cas vdd dref vss sg13_lv_nmos w=8u l=0.13u
xdiode dref iref vss vss sg13_lv_nmos w=128u l=1u ng=8
.ends notch_ref
