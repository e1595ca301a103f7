* ------------------------------------------------------------------
* coil.spice: pi model of the 2.5 nH differential spiral
* ------------------------------------------------------------------

.subckt coil p n vss

* series branch
* Rs sets Q = 10 at 2.4 GHz with both shunt branches across the port
Ls     p      mid    2.5n
Rs     mid    n      3.63

* oxide and substrate, each side
* Cox is top metal over field oxide, self-resonance near 22 GHz
Coxp   p      subp   40f
Rsubp  subp   vss    400
Coxn   n      subn   40f
Rsubn  subn   vss    400

.ends coil
