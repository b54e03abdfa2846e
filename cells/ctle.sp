.subckt ctle inp inn outp outn b0 b1 b2 vtail vbst1 vbst2 vx vdd vss
+ in1_p=0 in1_n=0 fb1_p=0 fb1_n=0 fw1_p=0 fw1_n=0 xa1_p=0 xa1_n=0 xa2_p=0 xa2_n=0 bst1_1=0 bst1_2=0 bst1_3=0
+ bst1_4=0 in2_p=0 in2_n=0 fb2_p=0 fb2_n=0 fw2_p=0 fw2_n=0 xb1_p=0 xb1_n=0 xb2_p=0 xb2_n=0 bst2_1=0 bst2_2=0
+ bst2_3=0 bst2_4=0 in3_p=0 in3_n=0 xo_p=0 xo_n=0

* Every integrating node is a scaled copy of the gm/g loop's replica: its load drops 0.24 V at its own current, its
* OTAs run at 4 tail fins a pair fin, and its cross-coupled OTA has 0.39 of the node's signal fins on the loop's vx
* (a2 has 0.9 of that share and b2 0.75, which set the two biquads' Q, and the output half of it).
* S2 repeats S1 device for device, so the two zeros and the two sections' Q move together over the corners.

* S1 biquad with the left-half-plane boost zero
xin1 inp inn a1p a1n vtail vdd vss ctle_ota fins=15 tails=60 dvt_p={in1_p} dvt_n={in1_n} $ input OTA, sets the section gain against fb1
xfb1 a2n a2p a1p a1n vtail vdd vss ctle_ota fins=23 tails=92 dvt_p={fb1_p} dvt_n={fb1_n} $ feedback from a2, with fw1 sets the pole frequency and Q
xfw1 a1p a1n a2p a2n vtail vdd vss ctle_ota fins=239 tails=956 dvt_p={fw1_p} dvt_n={fw1_n} $ forward, ten times fb1 so that a1 barely moves the boost zero
xxa1 a1p a1n a1p a1n vx vdd vss ctle_ota fins=15 tails=20 dvt_p={xa1_p} dvt_n={xa1_n} $ cross-coupled on a1
xxa2 a2p a2n a2p a2n vx vdd vss ctle_ota fins=170 tails=221 dvt_p={xa2_p} dvt_n={xa2_n} $ cross-coupled on a2, 0.9 of the copy's share: S1's Q a little lower, so the group delay stays flat to 8 GHz
xbst1 inp inn a2p a2n b0 b1 b2 vbst1 vdd vss ctle_boost fins=225 unit=1 lsb=73 mid=123 msb=312 dvt_1={bst1_1} dvt_2={bst1_2} dvt_3={bst1_3} dvt_4={bst1_4} $ boost current in phase with the main path, 5 uA a fin at the top code
xda1 a1p a1n a1p a1n vss vdd vss ctle_dummy fins=531 tails=531 $ brings a1 to a2's capacitance
ra1p vdd a1p {1244.0*rfac}
ra1n vdd a1n {1244.0*rfac}
ra2p vdd a2p {98.5*rfac}
ra2n vdd a2n {98.5*rfac}

* S2 biquad with the right-half-plane boost zero
xin2 a2p a2n b1p b1n vtail vdd vss ctle_ota fins=15 tails=60 dvt_p={in2_p} dvt_n={in2_n} $ as in1, reads a2
xfb2 b2n b2p b1p b1n vtail vdd vss ctle_ota fins=23 tails=92 dvt_p={fb2_p} dvt_n={fb2_n} $ as fb1
xfw2 b1p b1n b2p b2n vtail vdd vss ctle_ota fins=239 tails=956 dvt_p={fw2_p} dvt_n={fw2_n} $ as fw1
xxb1 b1p b1n b1p b1n vx vdd vss ctle_ota fins=15 tails=20 dvt_p={xb1_p} dvt_n={xb1_n} $ cross-coupled on b1
xxb2 b2p b2n b2p b2n vx vdd vss ctle_ota fins=112 tails=146 dvt_p={xb2_p} dvt_n={xb2_n} $ cross-coupled on b2, 0.75 of the copy's share: at 0.9 S2's own group delay rose toward 8 GHz
* The right-half-plane zero sits a node conductance nearer than the left one at every code, so S2's boost has its own
* current and unit weights, at S1's current density. The weights are set code by code against the group-delay
* spread at ss, where the two zeros part most, and the twin's share of the fixed tail lowers each code's net gm.
xbst2 a2p a2n b2n b2p b0 b1 b2 vbst2 vdd vss ctle_boost fins=132 unit=1 lsb=40 mid=62 msb=206 dvt_1={bst2_1} dvt_2={bst2_2} dvt_3={bst2_3} dvt_4={bst2_4} $ outputs crossed, boost current against the main path
xdb1 b1p b1n b1p b1n vss vdd vss ctle_dummy fins=376 tails=376 $ brings b1 to b2's capacitance, less the 22 fins that xxb2 gave up
xgb2 b2p b2n b2p b2n vss vdd vss ctle_dummy fins=20 tails=20 $ gives b2 the gate load that S2's input and boost OTAs put on a2
rb1p vdd b1p {1244.0*rfac}
rb1n vdd b1n {1244.0*rfac}
rb2p vdd b2p {124.8*rfac}
rb2n vdd b2n {124.8*rfac}

* S3 single pole, drives the slicer bus
xin3 b2p b2n outp outn vtail vdd vss ctle_ota fins=200 tails=800 dvt_p={in3_p} dvt_n={in3_n} $ output OTA; its gain is the copy's (drop and density), and 200 fins give the current that drives the bus and twelve slicers
xxo outp outn outp outn vx vdd vss ctle_ota fins=39 tails=51 dvt_p={xo_p} dvt_n={xo_n} $ cross-coupled on the output at half the copy's share, since it reads the whole output swing and compresses the outer levels
routp vdd outp {251.6*rfac}
routn vdd outn {251.6*rfac}
xdo outp outn outp outn vss vdd vss ctle_dummy fins=80 tails=80 $ keeps S3's pole where the larger cross-coupled pair held it, so the group delay stays flat

* wire loads; the output bus carries its own load
ca1p a1p vss {0.15f*wire*cfac}
ca1n a1n vss {0.15f*wire*cfac}
ca2p a2p vss {0.15f*wire*cfac}
ca2n a2n vss {0.15f*wire*cfac}
cb1p b1p vss {0.15f*wire*cfac}
cb1n b1n vss {0.15f*wire*cfac}
cb2p b2p vss {0.15f*wire*cfac}
cb2n b2n vss {0.15f*wire*cfac}
.ends
