* lumped coil, Q of 5 within 2% from 3 to 6.5 GHz
.subckt coil p n l=2n
* series loss and main inductance
rseries p mid {4.25*l/2n}
lmain mid inner {0.8*l}
* skin branch, lifts the loss with frequency so Q stays flat
rskin inner n {25*l/2n}
lskin inner n {0.275*l}
.ends coil
