.subckt bias vtail vbst1 vbst2 vcm vdd vss

* constant-gm core, gm of n1 set by r1
n1 g1 g1 vss vss nmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ at the OTA pair's current density, so the pairs inherit gm.R
n2 d2 g1 s2 vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9} $ four times n1
r1 s2 vss {4.4k*rfac} $ sets 18 uA in each core branch at tt
n3 d2 d2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ core mirror
n4 g1 d2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ core mirror

* start-up
r2 vdd start {200k*rfac} $ 3.5 uA, the only start-up current once running
n5 start g1 vss vss nmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ pulls start low once the core runs
n6 d2 start g1 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ kicks both mirrors on while g1 is low

* OTA tail column
n7 vtail d2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ copies the core current
n8 vtail vtail vss vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9} $ sets the density that every OTA tail mirrors

* boost columns, their densities differ so that the two boost zeros meet
n9 vbst1 d2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ copies the core current
n10 vbst1 vbst1 vss vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9} $ S1 boost tails at the OTA tail density, so both boost currents move alike over the corners
n11 vbst2 d2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ copies the core current
n12 vbst2 vbst2 vss vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9} $ S2 boost tails at the OTA tail density

* vcm, a replica of one side of an OTA and its load
r3 vdd vcm {27.3k*rfac} $ 0.25 V drop, as on the integrating nodes, so the input pair drains at the same voltage as every other pair
n13 vcm vcm rep vss nmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ pair device with its gate at its own drain
n14 rep vtail vss vss nmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ tail of one pair side
c1 vcm vss {2p*cfac} $ holds vcm against the coupling capacitors' bias resistors
c2 vtail vss {200f*cfac} $ quiets the tail gates
c3 vbst1 vss {200f*cfac}
c4 vbst2 vss {200f*cfac}

c5 vtail vss {0.15f*wire*cfac}
c6 vbst1 vss {0.15f*wire*cfac}
c7 vbst2 vss {0.15f*wire*cfac}
c8 vcm vss {0.15f*wire*cfac}
c9 g1 vss {0.15f*wire*cfac}
c10 d2 vss {0.15f*wire*cfac}
c11 s2 vss {0.15f*wire*cfac}
c12 start vss {0.15f*wire*cfac}
c13 rep vss {0.15f*wire*cfac}
.ends
