CTLE and its gm/g loop
======================

The CTLE is a fifth-order linear-phase gm-C low-pass of elementary OTAs: two
biquads, S1 and S2, and a single-pole output section S3 that drives the slicer
bus. Each OTA is a plain NMOS differential pair on a mirrored tail, with no
internal node. The integrating capacitance of every node is the capacitance of
the devices on it, and dummies (pairs with their tail off) bring the two nodes
of each biquad to the same capacitance. Boost comes from a pair of zeros of
equal frequency and opposite sign: S1's boost OTA injects the input into a2 in
phase, S2's injects a2 into b2 crossed, and the two boost sections are biased
from columns of different density so that the zeros stay matched as parasitic
poles pull on them. Boost changes the gain at 8 GHz and not the group delay.

What the filter's Q and zero match rest on is the ratio of each node's net
conductance to the OTAs' gm. The net conductance is the load resistor's, plus
the output conductance of every drain on the node, less the gm of the node's
cross-coupled OTA. Resistors and capacitors spread by ±20 % apart from the
devices, and the devices' gm moves by 0.76 and 1.3 from tt to ss and ff at a
fixed current density, so no sizing holds that ratio. A continuous loop holds
it, as in "The tuning systems" of the pulse equalizer paper: a replica of an
integrating node is held at a DC gain of 1.5 from a resistor ratio, and the
loop's output biases the cross-coupled OTA of every node.

Sections
--------

========= ============ ================================================================
Section   Nodes        Function
========= ============ ================================================================
S1        a1, a2       biquad; input OTA into a1, feedback a2 to a1, forward a1 to a2,
                       boost OTA from the input into a2 (left-half-plane zero)
S2        b1, b2       biquad; a2 into b1, feedback and forward as S1, boost OTA from
                       a2 into b2 with crossed outputs (right-half-plane zero)
S3        out          single pole; b2 into the output, which drives the bus and the
                       twelve slicers
loop      rep, vx      replica node, error amplifier and trim; sets vx
========= ============ ================================================================

Integrating nodes as copies of one node
---------------------------------------

Every integrating node (a1, a2, b1, b2, out) and the replica are scaled copies
of one node:

* its load resistor drops 0.24 V at tt, so its common mode is 0.46 V and its
  resistor is 0.24 V over the node's current;
* every signal OTA runs at 4 tail fins a pair fin, 4.5 µA a device fin at tt;
* its cross-coupled OTA has 0.39 of the node's signal fins at 1.3 tail fins a
  pair fin, on vx.

The cross-coupled OTA then cancels the same share of every node's conductance,
the drains on every node carry the same current per unit of conductance, so
their output conductance is the same share too, and every pair reading a node
sits at the same gate and tail voltage. When the loop moves vx to hold the
replica, every node's net conductance over gm moves with it. The boost OTAs
are the exception: they run from their own columns, and they carry constant
current into a2 and b2 at every code.

Common mode and headroom
------------------------

The earlier CTLE ran its pairs at 10 to 14 µA a device fin, so its pairs needed
0.38 V of gate-source voltage at ss while the 0.24 V drop left their gates at
0.39 to 0.42 V, and the tails had 0.05 to 0.09 V. Here the pairs run at
4.5 µA a fin, where the gate-source voltage at ss is 0.28 V. The input and S1's
boost OTA read vcm, which the bias block now sets 0.16 V below vdd, 80 mV above
the integrating nodes. The figures below are the first sizing's operating points
(ngspice .op, transistors, boost code 4).

============================== ========== ========== ==========
Figure                         tt         ss         ff
============================== ========== ========== ==========
integrating nodes, common mode 0.47 V     0.40 V     0.50 V
smallest signal pair tail      0.18 V     0.12 V     0.21 V
boost pair tails               0.17 V     0.10 V     0.20 V
device current, signal pairs   4.5 µA/fin 4.2 µA/fin 5.8 µA/fin
vx                             0.20 V     0.21 V     0.20 V
============================== ========== ========== ==========

A pair at this density keeps its gm within 1 % to ±21 mV of differential
input at tt (±27 mV at ss), and a cross-coupled pair at its own density to
±11 mV. The inner nodes swing well past that at the full far-end swing, which
is the subject of the input range below.

The gm/g loop
-------------

The replica (ctle_replica) is a node of the same copy: a reference OTA of 96
fins reads 18 mV from a resistor ladder, a padding pair of 192 fins brings the
node's current to an integrating node's share and its gain to 1.5, and a
cross-coupled pair of 112 fins sits on vx. The ladder's current mirrors the
OTA tails and its resistors scale with the loads, so its midpoint m sits at the
nodes' common mode.

The error amplifier (ctle_tune) reads the replica's output and the ladder
through a resistor network (45k and 30k a side), so a single pair of 1024 fins
sees their difference, null at a gain of 1.5, and stays balanced and linear.
A PMOS common-source stage follows. Its output charges 5 pF through a switch,
and that node steers one tail's current into the diode that makes vx, so the
cross-coupled tails never carry more than twice their nominal current. At that
ceiling no node reaches its latch point at any corner or crossing. While trun
is low, a clamp holds the 5 pF at vdd and the cross-coupled OTAs off.

The replica's offset is removed by a trim that training finds. A copy of the
slicers' 9-bit threshold DAC drives the padding pair through a 1:29 divider, so
a step is 0.09 mV at the replica's input and the range ±24 mV. Training holds
the loop (tcal opens the switch, and the 5 pF keeps vx where the loop ran),
zeroes the replica's and the ladder's inputs, and searches the code from its
MSB down on a comparator that compares the amplifier's open-loop output with
the held level. The first search runs before the loop is released, with the
comparator referred to m, so that a replica whose offset exceeds its 18 mV input
cannot drive the loop to its rail. Three more searches follow with the loop
running, each holding it where the last run left it, and the code applied is
the mean of the last two. A search with the loop held measures the replica's
offset together with the amplifier's, at the cross-coupled bias of the run, so
the loop holds the replica's gain to its input step, not to its offset.

=================================== ===================================
Loop figure                         First sizing
=================================== ===================================
gain over the input step, 20 seeds  within 1.5 % of 1.5 at tt, ss and ff
DC loop gain                        8 to 46 (tt, ss, ff and crossings)
unity-gain frequency                7 to 35 MHz
phase margin                        60 to 95 degrees
power (replica, amplifier, DAC)     2.3 mW at tt
=================================== ===================================

Input range
-----------

The input pair reads ±200 mV at the full far-end swing, where its gm holds
within 1 % only to ±21 mV, and the compression ahead of the biquads' memory is
what the model cannot carry. The input is divided: each 50 Ω leg of rx_term is
split into 25 + 25 Ω with the coupling on the tap, so that the pad still sees
100 Ω and the CTLE reads half the swing, and S3 has twice its fins, tails and
cross-coupled fins on half its load to make up the division. The divided input
doubles the termination's noise referred to the pad. With it the lane at ss
made no error with an eye of 49.9 mV and 0.461 UI, against 59.3 mV and
0.227 UI on the undivided input, whose outer sub-eyes the input pair's
compression squeezed to 0.24 and 0.23 UI while the middle one stood at
0.52 UI (lane bench at ss, transistors). Its other rows and corners are
still to be run.

Noise and power
---------------

The output noise from 10 MHz to 40 GHz at code 4 is 5.6 mV rms at tt and
6.3 mV at ss (first sizing, ngspice .noise, transistors). Half of it is b1's,
where S2's input and feedback OTAs and b1's large load meet; b2 has 17 %, a1
14 %, a2 11 % and the output 5 %. The CTLE with its bias and loop takes 9.0 mW at
tt, of which the loop takes 2.3 mW, and 12 mW at ff.
