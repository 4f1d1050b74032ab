mismatch draw across alter, alterparam and reset
.param width=1u
vg g 0 0.6
vd d 0 1.2
vcode code 0 dc 0
rcode code 0 1k
xfixed d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xvaried d g 0 0 sg13_lv_nmos w={width} l=0.13u ng=1
.control
op
print @n.xfixed.nsg13_lv_nmos[ids] @n.xvaried.nsg13_lv_nmos[ids]
alter vcode dc=1
op
print @n.xfixed.nsg13_lv_nmos[ids] @n.xvaried.nsg13_lv_nmos[ids]
alterparam width=1.5u
reset
op
print @n.xfixed.nsg13_lv_nmos[ids] @n.xvaried.nsg13_lv_nmos[ids]
alterparam width=1u
reset
op
print @n.xfixed.nsg13_lv_nmos[ids] @n.xvaried.nsg13_lv_nmos[ids]
.endc
.end
