.subckt ctle_boost inp inn outp outn b0 b1 b2 bias vdd vss fins=8 unit=2 lsb=1 mid=2 msb=4 dvt_1=0 dvt_2=0 dvt_3=0 dvt_4=0

* boost pair and its twin with crossed outputs
n1 outn inp spair vss nmos_slvt l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} delvtrand={dvt_1} $ sized for the whole tail at the top code
n2 outp inn spair vss nmos_slvt l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} delvtrand={dvt_2} $ matched to n1
n3 outp inp stwin vss nmos_slvt l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} delvtrand={dvt_3} $ equal to the pair, so an even split injects nothing
n4 outn inn stwin vss nmos_slvt l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} delvtrand={dvt_4} $ matched to n3

* half the tail stays on the pair, half is steered by the code
* lsb, mid and msb set the three units' weights, 1, 2 and 4 by default. The other section's weights follow its zero,
* which sits a node conductance further out than this one's at every code, as the pulse equalizer paper's two bias
* factors do.
n5 spair bias vss vss nmos_slvt l=20n nfin={(lsb+mid+msb)*unit} asej={(lsb+mid+msb)*unit*729e-18} adej={(lsb+mid+msb)*unit*729e-18} psej={(lsb+mid+msb)*unit*54e-9} pdej={(lsb+mid+msb)*unit*54e-9} $ fixed half of the tail
n6 spair g0p vss vss nmos_slvt l=20n nfin={lsb*unit} asej={lsb*unit*729e-18} adej={lsb*unit*729e-18} psej={lsb*unit*54e-9} pdej={lsb*unit*54e-9} $ on while b0 is high, weight lsb
n7 stwin g0t vss vss nmos_slvt l=20n nfin={lsb*unit} asej={lsb*unit*729e-18} adej={lsb*unit*729e-18} psej={lsb*unit*54e-9} pdej={lsb*unit*54e-9} $ on while b0 is low, weight lsb
n8 spair g1p vss vss nmos_slvt l=20n nfin={mid*unit} asej={mid*unit*729e-18} adej={mid*unit*729e-18} psej={mid*unit*54e-9} pdej={mid*unit*54e-9} $ on while b1 is high, weight mid
n9 stwin g1t vss vss nmos_slvt l=20n nfin={mid*unit} asej={mid*unit*729e-18} adej={mid*unit*729e-18} psej={mid*unit*54e-9} pdej={mid*unit*54e-9} $ on while b1 is low, weight mid
n10 spair g2p vss vss nmos_slvt l=20n nfin={msb*unit} asej={msb*unit*729e-18} adej={msb*unit*729e-18} psej={msb*unit*54e-9} pdej={msb*unit*54e-9} $ on while b2 is high, weight msb
n11 stwin g2t vss vss nmos_slvt l=20n nfin={msb*unit} asej={msb*unit*729e-18} adej={msb*unit*729e-18} psej={msb*unit*54e-9} pdej={msb*unit*54e-9} $ on while b2 is low, weight msb

* tail gate steering
n12 b0b b0 vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ code inverter
n13 b0b b0 vdd vdd pmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ code inverter
n14 g0p b0 bias vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ passes the column voltage to a gate, no current
n15 g0p b0b vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ holds the idle tail off
n16 g0t b0b bias vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ passes the column voltage to a gate, no current
n17 g0t b0 vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ holds the idle tail off
n18 b1b b1 vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ code inverter
n19 b1b b1 vdd vdd pmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ code inverter
n20 g1p b1 bias vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ passes the column voltage to a gate, no current
n21 g1p b1b vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ holds the idle tail off
n22 g1t b1b bias vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ passes the column voltage to a gate, no current
n23 g1t b1 vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ holds the idle tail off
n24 b2b b2 vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ code inverter
n25 b2b b2 vdd vdd pmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ code inverter
n26 g2p b2 bias vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ passes the column voltage to a gate, no current
n27 g2p b2b vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ holds the idle tail off
n28 g2t b2b bias vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ passes the column voltage to a gate, no current
n29 g2t b2 vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9} $ holds the idle tail off

c1 spair vss {0.15f*wire*cfac}
c2 stwin vss {0.15f*wire*cfac}
c3 g0p vss {0.15f*wire*cfac}
c4 g0t vss {0.15f*wire*cfac}
c5 g1p vss {0.15f*wire*cfac}
c6 g1t vss {0.15f*wire*cfac}
c7 g2p vss {0.15f*wire*cfac}
c8 g2t vss {0.15f*wire*cfac}
c9 b0b vss {0.15f*wire*cfac}
c10 b1b vss {0.15f*wire*cfac}
c11 b2b vss {0.15f*wire*cfac}
.ends
