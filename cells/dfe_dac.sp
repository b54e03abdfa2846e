* the tap weight h1 for the twelve slicers of slicer_bank: vtap, the gate voltage of a replica of one slicer's tap
* tail that carries the code's current. Code 0 holds vtap at vss, which turns every tap tail off.
.subckt dfe_dac h0 h1 h2 h3 h4 h5 vtail vtap vdd vss

* binary units on the bias's OTA tail column (2.25 uA a fin at tt), each through a switch of its own size, so
* every bit drops the same voltage across its switch and the code's current is linear in the fins
Nu0 u0 vtail vss vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ bit 0: 1 unit
Nw0 pd h0 u0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ its switch, same fins
Nu1 u1 vtail vss vss nmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ bit 1: 2 units
Nw1 pd h1 u1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ its switch, same fins
Nu2 u2 vtail vss vss nmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ bit 2: 4 units
Nw2 pd h2 u2 vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ its switch, same fins
Nu3 u3 vtail vss vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9} $ bit 3: 8 units
Nw3 pd h3 u3 vss nmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9} $ its switch, same fins
Nu4 u4 vtail vss vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9} $ bit 4: 16 units
Nw4 pd h4 u4 vss nmos_lvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9} $ its switch, same fins
Nu5 u5 vtail vss vss nmos_slvt l=20n nfin=32 asej={32*729e-18} adej={32*729e-18} psej={32*54e-9} pdej={32*54e-9} $ bit 5: 32 units
Nw5 pd h5 u5 vss nmos_lvt l=20n nfin=32 asej={32*729e-18} adej={32*729e-18} psej={32*54e-9} pdej={32*54e-9} $ its switch, same fins

* the code's current, up to 63 units, into a pmos diode; the output mirror takes 1/48 of it, about 3 uA at
* code 63 at tt, into the tail replica. The wide diode keeps the mirror's error small at the low codes.
Npd pd pd vdd vdd pmos_slvt l=20n nfin=48 asej={48*729e-18} adej={48*729e-18} psej={48*54e-9} pdej={48*54e-9} $ diode for up to 150 uA
Npo vtap pd vdd vdd pmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ 1/48 of the code's current

* replica of the slicers' tap tails: four 6-fin slvt in series over 60k, twice a slicer stack's width over half
* its resistor, gates at the top drain, so that vtap follows the devices and rfac at every corner
Nr0 vtap vtap rm1 vss nmos_slvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={6*54e-9} pdej={6*54e-9} $ twice a slicer stack's width
Nr1 rm1 vtap rm2 vss nmos_slvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={6*54e-9} pdej={6*54e-9}
Nr2 rm2 vtap rm3 vss nmos_slvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={6*54e-9} pdej={6*54e-9}
Nr3 rm3 vtap rr vss nmos_slvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={6*54e-9} pdej={6*54e-9}
Rr rr vss {60k*rfac} $ half a slicer stack's degeneration

* code 0: a six-input nor turns on Noff, which holds vtap at vss and turns every tap tail off
Nzp0 z1 h0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ series pmos of the nor, static
Nzp1 z2 h1 z1 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ series pmos of the nor, static
Nzp2 z3 h2 z2 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ series pmos of the nor, static
Nzp3 z4 h3 z3 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ series pmos of the nor, static
Nzp4 z5 h4 z4 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ series pmos of the nor, static
Nzp5 z h5 z5 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ series pmos of the nor, static
Nzn0 z h0 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ parallel nmos of the nor
Nzn1 z h1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ parallel nmos of the nor
Nzn2 z h2 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ parallel nmos of the nor
Nzn3 z h3 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ parallel nmos of the nor
Nzn4 z h4 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ parallel nmos of the nor
Nzn5 z h5 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ parallel nmos of the nor
Noff vtap z vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ sinks the mirror's few uA with vtap near 0
Cd vtap vss {200f*cfac} $ holds vtap against the tap stacks' gate charge as the twelve tails switch with the clocks

* wire loads
Cw_u0 u0 vss {0.15f*wire*cfac}
Cw_u1 u1 vss {0.15f*wire*cfac}
Cw_u2 u2 vss {0.15f*wire*cfac}
Cw_u3 u3 vss {0.15f*wire*cfac}
Cw_u4 u4 vss {0.15f*wire*cfac}
Cw_u5 u5 vss {0.15f*wire*cfac}
Cw_pd pd vss {0.15f*wire*cfac}
Cw_rm1 rm1 vss {0.15f*wire*cfac}
Cw_rm2 rm2 vss {0.15f*wire*cfac}
Cw_rm3 rm3 vss {0.15f*wire*cfac}
Cw_rr rr vss {0.15f*wire*cfac}
Cw_z1 z1 vss {0.15f*wire*cfac}
Cw_z2 z2 vss {0.15f*wire*cfac}
Cw_z3 z3 vss {0.15f*wire*cfac}
Cw_z4 z4 vss {0.15f*wire*cfac}
Cw_z5 z5 vss {0.15f*wire*cfac}
Cw_z z vss {0.15f*wire*cfac}
.ends dfe_dac
