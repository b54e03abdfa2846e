.subckt ctle_tune repp repn rip rin m vx vtail trun tcal tcmp hold vdd vss
+ dvt_a_p=0 dvt_a_n=0 dvt_k_p=0 dvt_k_n=0

* replica against its input, summed at the amplifier's gates
* 45k against 30k asks for a gain of 1.5 between the two. The resistors load the replica node by 0.4 %.
rsr1 repp sp {45k*rfac}
rsx1 rin sp {30k*rfac}
rsr2 repn sn {45k*rfac}
rsx2 rip sn {30k*rfac}

* calibration inverter
nicp tcalb tcal vdd vdd pmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9}
nicn tcalb tcal vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9}

* error amplifier
nap d1 sn sa vss nmos_slvt l=20n nfin=1024 asej={1024*729e-18} adej={1024*729e-18} psej={1024*54e-9} pdej={1024*54e-9} delvtrand={dvt_a_p} $ 1024 fins at 0.14 uA a fin, 1.1 mV of offset and a pole of the summing node near 300 MHz
nan d2 sp sa vss nmos_slvt l=20n nfin=1024 asej={1024*729e-18} adej={1024*729e-18} psej={1024*54e-9} pdej={1024*54e-9} delvtrand={dvt_a_n}
nat sa vtail vss vss nmos_slvt l=20n nfin=128 asej={128*729e-18} adej={128*729e-18} psej={128*54e-9} pdej={128*54e-9}
np1 d1 d1 vdd vdd pmos_slvt l=20n nfin=128 asej={128*729e-18} adej={128*729e-18} psej={128*54e-9} pdej={128*54e-9} $ low density, keeps d1 near 0.47 V so the pair stays saturated
np2 d2 d1 vdd vdd pmos_slvt l=20n nfin=128 asej={128*729e-18} adej={128*729e-18} psej={128*54e-9} pdej={128*54e-9}
ncs f1 d2 vdd vdd pmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9} $ gain stage, about 15
ncsl f1 vtail vss vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}

* hold and low clamp
* Calibration opens the switch and the 5 pF keeps the loop where it ran. Low-threshold switches would leak
* 4 nA at ss and move it 1 mV a microsecond, so they are rvt.
nh_n f1 tcalb hold vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nh_p f1 tcal hold vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nclamp hold trun vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ holds the cross-coupled bias off until the loop runs
cint hold vss {5p*cfac} $ dominant pole, 45 degrees or more of phase margin

* cross-coupled bias
* The pair steers one tail's current into the vx diode, so the cross-coupled tails never carry more than
* twice their nominal current and no node is driven past its latch point at any corner.
n2a vdd hold s2 vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9}
n2b f m s2 vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9}
n2t s2 vtail vss vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9}
npf f f vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}
npx vx f vdd vdd pmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9} $ mirror of 2 sets the ceiling
nvx vx vx vss vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={16*54e-9} pdej={16*54e-9}

* comparator reference: the held level, or m while the loop is held off for the first search
nirp trunb trun vdd vdd pmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9}
nirn trunb trun vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9}
nrh_n kref trun hold vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nrh_p kref trunb hold vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nrm_n kref trunb m vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nrm_p kref trun m vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* comparator for the trim search, high when the reference is above the amplifier's open-loop output
nkp k1 kref sk vss nmos_slvt l=20n nfin=32 asej={32*729e-18} adej={32*729e-18} psej={32*54e-9} pdej={32*54e-9} delvtrand={dvt_k_p}
nkn k2 f1 sk vss nmos_slvt l=20n nfin=32 asej={32*729e-18} adej={32*729e-18} psej={32*54e-9} pdej={32*54e-9} delvtrand={dvt_k_n}
nkt sk vtail vss vss nmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ subthreshold pair, works from 0.25 to 0.6 V of input
nk1 k1 k1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}
nk2 k2 k1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}
* The second stage copies the load and its bias, so it trips where k2 equals k1 at any input common mode.
nk3 ko k2 vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}
nk3l ko vtail vss vss nmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nip tcmp ko vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
nin tcmp ko vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* wire loads
c1 sp vss {0.15f*wire*cfac}
c2 sn vss {0.15f*wire*cfac}
c3 sa vss {0.15f*wire*cfac}
c4 d1 vss {0.15f*wire*cfac}
c5 d2 vss {0.15f*wire*cfac}
c6 f1 vss {0.15f*wire*cfac}
c7 hold vss {0.15f*wire*cfac}
c8 s2 vss {0.15f*wire*cfac}
c9 f vss {0.15f*wire*cfac}
c10 vx vss {0.15f*wire*cfac}
c11 sk vss {0.15f*wire*cfac}
c12 k1 vss {0.15f*wire*cfac}
c13 k2 vss {0.15f*wire*cfac}
c14 ko vss {0.15f*wire*cfac}
c15 tcalb vss {0.15f*wire*cfac}
c16 trunb vss {0.15f*wire*cfac}
c17 kref vss {0.15f*wire*cfac}
.ends
