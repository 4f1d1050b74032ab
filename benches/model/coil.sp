* coil alone, driven by a unit ac voltage
xcoil p 0 coil l={coil_l}
vp p 0 dc 0 ac 1
