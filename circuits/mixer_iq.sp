* mixer_iq: rf input load of the i and q mixers, lo pairs held on
.subckt mixer_iq rf vddm vss vb_mix

* i mixer
* about 0.5 pf, couples rf to the transconductor gate with little loss
xcgi rf gi cap_cmim w=18u l=18u
* about 20 kohm, so its noise current into rf stays small
xrbi vb_mix gi vss rppd w=0.5u l=40u
xmi ti gi vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* gates at vddm, both halves of the lo pair stay on
xloi1 outip vddm ti vss sg13_lv_nmos w=5u l=0.13u ng=1
xloi2 outin vddm ti vss sg13_lv_nmos w=5u l=0.13u ng=1
xrli1 vddm outip vss rppd w=1u l=3.5u
xrli2 vddm outin vss rppd w=1u l=3.5u

* q mixer
xcgq rf gq cap_cmim w=18u l=18u
xrbq vb_mix gq vss rppd w=0.5u l=40u
xmq tq gq vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xloq1 outqp vddm tq vss sg13_lv_nmos w=5u l=0.13u ng=1
xloq2 outqn vddm tq vss sg13_lv_nmos w=5u l=0.13u ng=1
xrlq1 vddm outqp vss rppd w=1u l=3.5u
xrlq2 vddm outqn vss rppd w=1u l=3.5u
.ends mixer_iq
