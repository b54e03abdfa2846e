.subckt ctle inp inn outp outn b0 b1 b2 vtail vbst1 vbst2 vdd vss
+ in1_p=0 in1_n=0 fb1_p=0 fb1_n=0 fw1_p=0 fw1_n=0 xa1_p=0 xa1_n=0 xa2_p=0 xa2_n=0 bst1_1=0 bst1_2=0 bst1_3=0
+ bst1_4=0 in2_p=0 in2_n=0 fb2_p=0 fb2_n=0 fw2_p=0 fw2_n=0 xb1_p=0 xb1_n=0 xb2_p=0 xb2_n=0 bst2_1=0 bst2_2=0
+ bst2_3=0 bst2_4=0 in3_p=0 in3_n=0

* S1 biquad with the left-half-plane boost zero
xin1 inp inn a1p a1n vtail vdd vss ctle_ota fins=10 tails=125 dvt_p={in1_p} dvt_n={in1_n} $ input OTA at 14 uA a fin, the highest density, since it takes the whole pad swing
xfb1 a2n a2p a1p a1n vtail vdd vss ctle_ota fins=31 tails=76 dvt_p={fb1_p} dvt_n={fb1_n} $ feedback from a2, sets the S1 pole frequency with fw1
xfw1 a1p a1n a2p a2n vtail vdd vss ctle_ota fins=178 tails=429 dvt_p={fw1_p} dvt_n={fw1_n} $ forward, large so that a1's conductance hardly moves the boost zero
xxa1 a1p a1n a1p a1n vtail vdd vss ctle_ota fins=34 tails=40 dvt_p={xa1_p} dvt_n={xa1_n} $ cross-coupled, cancels most of a1's load conductance
xxa2 a2p a2n a2p a2n vtail vdd vss ctle_ota fins=54 tails=141 dvt_p={xa2_p} dvt_n={xa2_n} $ cross-coupled, sets Q against the current-heavy a2 load
xbst1 inp inn a2p a2n b0 b1 b2 vbst1 vdd vss ctle_boost fins=118 unit=88 dvt_1={bst1_1} dvt_2={bst1_2} dvt_3={bst1_3} dvt_4={bst1_4} $ boost current in phase with the main path, unit set with bst2 so that the zeros stay matched from ss to ff
xda1 a1p a1n a1p a1n vss vdd vss ctle_dummy fins=283 tails=1132 $ brings a1 to a2's capacitance
ra1p vdd a1p {964.7*rfac} $ 0.25 V drop
ra1n vdd a1n {964.7*rfac}
ra2p vdd a2p {166.2*rfac} $ 0.24 V drop
ra2n vdd a2n {166.2*rfac}

* S2 biquad with the right-half-plane boost zero
xin2 a2p a2n b1p b1n vtail vdd vss ctle_ota fins=11 tails=49 dvt_p={in2_p} dvt_n={in2_n} $ input OTA at 5 uA a fin, reads the large a2 swing
xfb2 b2n b2p b1p b1n vtail vdd vss ctle_ota fins=9 tails=80 dvt_p={fb2_p} dvt_n={fb2_n} $ feedback at 10 uA a fin, strong enough that S2 keeps its flat delay to 8 GHz at ss
xfw2 b1p b1n b2p b2n vtail vdd vss ctle_ota fins=250 tails=1048 dvt_p={fw2_p} dvt_n={fw2_n} $ forward
xxb1 b1p b1n b1p b1n vtail vdd vss ctle_ota fins=5 tails=16 dvt_p={xb1_p} dvt_n={xb1_n} $ cross-coupled on b1
xxb2 b2p b2n b2p b2n vtail vdd vss ctle_ota fins=43 tails=378 dvt_p={xb2_p} dvt_n={xb2_n} $ cross-coupled at 10 uA a fin, sets Q and stays linear at the b2 swing
xbst2 a2p a2n b2n b2p b0 b1 b2 vbst2 vdd vss ctle_boost fins=181 unit=33 dvt_1={bst2_1} dvt_2={bst2_2} dvt_3={bst2_3} dvt_4={bst2_4} $ outputs crossed, boost current against the main path
xdb1 b1p b1n b1p b1n vss vdd vss ctle_dummy fins=262 tails=1050 $ brings b1 to b2's capacitance
rb1p vdd b1p {1532*rfac} $ 0.25 V drop with fb2's larger tail
rb1n vdd b1n {1532*rfac}
rb2p vdd b2p {113.2*rfac} $ 0.24 V drop
rb2n vdd b2n {113.2*rfac}

* S3 single pole, drives the slicer bus
xin3 b2p b2n outp outn vtail vdd vss ctle_ota fins=121 tails=1145 dvt_p={in3_p} dvt_n={in3_n} $ at 11 uA a fin for the output swing, with 2.6 mA to keep its pole far above 8 GHz on the doubled bus
routp vdd outp {199.4*rfac} $ 0.24 V drop, sets the section gain and the 0.46 V output common mode
routn vdd outn {199.4*rfac}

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
