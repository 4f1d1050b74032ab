* kit devices read at a moved temperature and supply
vsup vdd 0 {vdd}
vg g 0 0.6

* psp nmos and rppd, each with its own current
vmos vdd dm 0
xm dm g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vres vdd dr 0
xr dr 0 0 rppd w=1u l=4u

* cap_cmim of 150 ff into 100 ohm, read in .ac
vac in 0 dc 0 ac 1
xc in out cap_cmim w=10u l=10u
rload out 0 100
