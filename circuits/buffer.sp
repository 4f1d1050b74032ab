* buffer: nmos source follower into the 50 ohm test pad
.subckt buffer in out vddb vss vb_buf

* follower
* gm near 57 ms, so the loss into 50 ohm stays near 4 db
xm1 vddb in src vss sg13_lv_nmos w=200u l=0.13u ng=40
* 13 times the replica, about 6.5 ma
xm2 src sink vss vss sg13_lv_nmos w=80u l=0.13u ng=16
* about 14 ohm at 3.1 ghz against the 50 ohm load, 0.3 db of loss
xcout src out cap_cmim w=50u l=50u

* sink bias
xrref vb_buf sink vss rppd w=1u l=1.2u
xm3 sink sink vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xcsink sink vss cap_cmim w=20u l=20u
.ends buffer
