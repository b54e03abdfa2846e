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
  pair fin, on vx; on a2 it has 0.9 of that share and on b2 0.75, which set
  the two biquads' Q, and b1's dummy carries 22 fins fewer than b2's devices
  would otherwise call for, so that b1 and b2 keep equal capacitance.

The cross-coupled OTA then cancels a fixed share of every node's conductance,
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
the integrating nodes. The figures below are the built sizing's operating
points over the eight boost codes (ctle bench, ``signoff sim signoff/pam4rx.toml
ctle --corner tt,ss,ff`` on commit d4fc789, transistors, with the seeded
threshold offsets; the lowest tail is the lowest drain-to-source voltage of
any pair's tail device at any code).

============================== ============ ============ ============
Figure                         tt           ss           ff
============================== ============ ============ ============
integrating nodes, common mode 463–471 mV   389–405 mV   495–504 mV
lowest pair tail               185 mV, xin1 113 mV, xfb1 215 mV, xin1
vx                             201 mV       209 mV       197 mV
net conductance over gm, a1    0.554        0.554        0.553
net conductance over gm, a2    0.481        0.505        0.476
net conductance over gm, b1    0.555        0.558        0.553
net conductance over gm, b2    0.408        0.431        0.401
net conductance over gm, out   0.268        0.286        0.261
============================== ============ ============ ============

The first sizing's operating points at boost code 4 (ngspice .op) put the
signal pairs at 4.5, 4.2 and 5.8 µA a device fin at tt, ss and ff.

A pair at this density keeps its gm within 1 % to ±21 mV of differential
input at tt (±27 mV at ss), and a cross-coupled pair at its own density to
±11 mV. The inner nodes swing well past that at the full far-end swing, which
is the subject of the input range below.

Boost and group delay
---------------------

S1's boost OTA steers 73, 123 and 312 tail units with its three code bits and
S2's 40, 62 and 206. A fixed half of each tail, equal to the sum of the units,
stays on the boost pair, and every unit that is off goes to the twin, so code 0
injects nothing. The right-half-plane zero sits a node conductance nearer than
the left-half-plane one, so S2 needs less current than S1 for the same zero,
and since the twin carries the units that are off, a code's net gm also
depends on the fixed tail. S2's weights are therefore set code by code against
the group-delay spread at ss, where the two zeros part most.

The ctle bench takes every code's response from the pad to the slicer inputs
for two circuits: the nominal circuit, with no threshold offsets and the loop
trimmed by training's search on it (codes 3, −1 and 3 at tt, ss and ff), and
one draw of threshold offsets (seed 25 on the CTLE's pairs and on the loop's)
with its own trim. ``ctle_gd_spread`` is the worse of the two, and
``ctle_gd_spread_nominal`` the nominal circuit's alone. Boost is taken from
the far end's source on the seeded draw. The table gives each code's boost at
8 GHz in dB at tt, ss and ff, then its spread from 0.5 to 8 GHz in ps as
nominal / seeded. Figures from the ctle bench on commit d4fc789 (``signoff sim
signoff/pam4rx.toml ctle --corner tt,ss,ff``, transistors).

==== ======= ======= ======= =========== =========== ===========
Code tt      ss      ff      tt          ss          ff
==== ======= ======= ======= =========== =========== ===========
0    −1.86   −3.63   −1.05   0.94 / 0.93 1.57 / 1.79 0.91 / 0.91
1    −1.49   −3.06   −0.81   1.18 / 1.15 1.27 / 1.47 1.04 / 1.04
2    −0.90   −2.21   −0.42   2.09 / 2.04 1.53 / 1.28 1.53 / 1.53
3    0.34    −0.49   0.43    4.24 / 4.17 4.39 / 4.00 2.83 / 2.80
4    3.79    4.00    2.96    4.10 / 3.87 4.48 / 3.98 3.06 / 2.91
5    5.95    6.66    4.68    3.30 / 2.97 3.80 / 3.20 2.64 / 2.39
6    7.41    8.40    5.90    2.67 / 2.27 3.20 / 2.52 2.22 / 1.90
7    10.23   11.68   8.41    2.22 / 2.61 3.41 / 4.44 1.82 / 2.16
==== ======= ======= ======= =========== =========== ===========

The middle codes spread the most, because their two zeros meet least closely,
and code 7 is the most sensitive to offsets: the seeded draw spreads 1.0 ps
more than the nominal circuit at ss. The gain and group delay of every code of
the nominal circuit are plotted in ``doc/img/ctle_tt.png`` and
``doc/img/ctle_ss.png``, drawn by ``model.plots ctle`` (as ``make ctle-plots``
does) from the same runs.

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

The loop's figures of the built sizing come from the same ctle bench runs
(transistors); the worst seed is the worst of the offset bench's 20 seeds,
each with its own trim search, and the settling time runs from the supply's
ramp, with trun released at 20 ns, until vx stays within its final band.

====================================== ========= ========= =========
Loop figure                            tt        ss        ff
====================================== ========= ========= =========
trim code found at seed 25             45        45        43
trim code found, nominal circuit       3         −1        3
gain error, worst of 20 seeds (%)      1.63      1.79      1.34
replica latched, seeds                 0         0         0
phase margin (degrees)                 68.5      85.1      58.0
unity-gain frequency (MHz)             15.3      6.9       26.0
settling time from power-up (ns)       79.5      69.3      78.7
====================================== ========= ========= =========

The loop, with the replica, amplifier and DAC, took 2.3 mW at tt in the first
sizing.

Input range
-----------

The input pair reads ±200 mV at the full far-end swing, where its gm holds
within 1 % only to ±21 mV, and the compression ahead of the biquads' memory is
what the model cannot carry. The input is divided: each 50 Ω leg of rx_term is
split into 25 + 25 Ω with the coupling on the tap, so that the pad still sees
100 Ω and the CTLE reads half the swing. S3 has twice its fins, tails and
cross-coupled fins on half its load, which gives it the current for the bus
and the slicers but not more gain, because each section's gain is set by its
load's drop and its pairs' density (1.461 at code 4 either way, DC sweep at
tt, transistors). The division halves the signal at the CTLE's input, so the
CTLE's own noise referred to the pad doubles: 2.03 mV rms at the CTLE's input
at code 0 to 8 GHz is 4.06 mV rms at the pad at tt (ctle bench).

The model bench prints every pair's largest differential input over the 32
compared symbols of its clocked transient at the code in use, beside the input
within which that pair's gm stays within 1 % of its value at zero (the pair
alone in a DC sweep, its gates, drains and tail at the front end's operating
point). A boost unit counts as two pairs, the half that carries the fixed tail
and the units whose bits are high, and the twin with the rest. The figures
below come from the model bench at tt (code 4), ss (code 5) and ff (code 6) in
run Q, signoff sim on commit e72ba98, whose circuit is commit d4fc789's,
transistors.

=============================== ============ ============ ============
Pair (node read), peak / range  tt (mV)      ss (mV)      ff (mV)
=============================== ============ ============ ============
in1, bst1 (input)               96.1 / 19.0  107.8 / 25.5 82.3 / 19.9
bst1 twin (input)               96.1 / 9.0   107.8 / 9.8  82.3 / 6.4
fw1 (a1)                        25.7 / 20.5  36.6 / 25.9  39.1 / 20.2
xa1 (a1)                        25.7 / 8.2   36.6 / 11.6  39.1 / 7.4
fb1, in2, bst2 (a2)             77.4 / 20.0  91.5 / 25.7  74.6 / 20.1
xa2, bst2 twin (a2)             77.4 / 8.2   91.5 / 9.4   74.6 / 6.3
fw2 (b1)                        43.8 / 20.5  57.7 / 25.8  50.1 / 20.2
xb1 (b1)                        43.8 / 8.2   57.7 / 11.6  50.1 / 7.4
fb2, in3 (b2)                   44.2 / 20.4  63.1 / 25.8  48.9 / 20.1
xb2 (b2)                        44.2 / 8.2   63.1 / 11.5  48.9 / 7.4
xo (out)                        137.2 / 8.2  171.9 / 11.5 153.2 / 7.4
=============================== ============ ============ ============

The range in a row with several pairs is the narrowest of them. The
cross-coupled pairs, at a third of a signal pair's tail density, hold their
gm to about 8 mV, and the output's cross-coupled pair reads the whole output
swing with the seeded offset on it, 17, 15 and 21 times its range, and at half
the copy's share it cancels half as much of the output's load. Holding
every pair inside its range would take the inner swings down by as much and
the noise up with them, which the energy row cannot pay for, so the ranges
are printed as a guide and the row ``model_superposition`` judges what the
model needs. The compression of the output section follows the last pole, so
the DC transfer that the model applies after the pulse responses carries it.

The CTLE's own output noise referred to the pad through the DC gain is 6.50,
7.69 and 6.54 mV rms at tt, ss and ff at the code in use (same runs). With the
CTLE on the whole pad at the same gain it would be half of that, so the
division adds 5.63, 6.66 and 5.66 mV rms in quadrature.

With the division the model's superposed pulse responses follow the clocked
transient within 6.1 mV at tt, against 49.6 mV on the undivided input (model
bench at tt, commit eab60a0, transistor pulse responses). The output's
cross-coupled pair reads the whole output swing with the output's offset on
it, and at the copy's share it compressed the outer levels ahead of the
slicers. It now takes half the copy's share (39 fins on 51 tail fins), the
output loads rise to 251.6 Ω to keep the 0.24 V drop, and an 80-fin dummy
holds S3's pole where the larger pair held it (doc/failures.rst, The model's
inner eye on the divided input, attempt 3). In run Q the superposition error
is 8.43, 13.18 and 4.09 mV at tt, ss and ff, at codes 4, 5 and 6: the row is
missed at tt, and at ss the model takes code 5, where the CTLE departs
furthest from its static transfer (doc/failures.rst, CTLE, The model's
superposition at ss). The lane on trained codes makes no
error at any corner, with smallest sub-eyes of 36.30 mV and 0.492 UI at tt,
40.91 mV and 0.352 UI at ss and 29.09 mV and 0.492 UI at ff (lane bench on
commit d4fc789, transistors). The height at ff is below the 35 mV that the specification
states at ss (doc/failures.rst, CTLE, The gm/g loop).

Noise and power
---------------

The output noise from 10 MHz to 40 GHz at the code in use is 3.92, 4.26 and
4.04 mV rms at tt, ss and ff (codes 4, 4 and 6; model bench in run H, ngspice
.noise, transistors), against 4.62, 5.19 and 4.73 mV with the output pair at
the copy's share (run D). In the first sizing half of it was b1's, where S2's input and
feedback OTAs and b1's large load meet; b2 had 17 %, a1 14 %, a2 11 % and the
output 5 %. The CTLE with its bias and loop takes 10.1, 9.2 and 13.4 mW at tt,
ss and ff (ctle bench on commit d4fc789).
