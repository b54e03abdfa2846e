Design failures
===============

Each failure met while the slice was designed, with its cause and its fix.
Every figure here comes from transistor simulations: the bench of the section's
block run with ``signoff sim signoff/pam4rx.toml BENCH --corner C`` on the
design as it stood before the fix, or the lane bench for the lane.

Far end
-------

The first far end launched 1.0 Vppd in place of 0.5 Vppd. The swing was applied
to each side as its own amplitude. Each side now carries half the differential
swing, and a test checks the launched swing in ngspice.

Channel
-------

Skin and dielectric rungs of zero weight became 0 Ω and 0 H elements, which put
NaN into the network and a zero resistor into the netlist, and the loss search
started at a scale of zero. Rungs of zero weight are dropped, and the search
starts at a small positive scale.

CTLE
----

A symmetric biquad with resistor loads gave at most about 3 dB of boost, because
the left-half-plane zero cannot fall below g1/C while it sits at
-(gm_fw·gm_in/gmb + g1)/C. The forward OTA is about eight times the feedback
OTA, and a cross-coupled OTA cancels most of node 1's load conductance.

Sized at tt alone, the group-delay spread reached 48 ps at ss and 18 ps at ff,
because the cancellations rest on gm·R. The sections are sized against tt, ss
and ff together.

The OTA tails had 0.08 to 0.13 V across them at ss. The tails run at half the
pair's current density, from an 8-fin tail column in the bias.

Using the dummies as a tuning knob left the node capacitances 6 % apart. The
dummies are fixed for equal capacitance and the load resistors are retuned.

The first input OTA saturated against its feedback OTA (45 % compression) and
S2's small input OTAs gave 3.3 mV of input noise. Each feedback OTA carries its
input OTA's tail current at lower density and the output section has no
cross-coupled OTA, which brought compression to 4.3 % and noise to 1.74 mV.

At the top boost code the first CTLE lost its eye with the full channel signal:
a smallest sub-eye of 16 mV at tt against 96 mV from a quarter of the swing
scaled up, and closed at ss. The pairs that read a2, b1 and b2, which swing 200
to 275 mV, ran at 2.8 to 4.5 µA a fin, and the output section had 246 µA into
2 kΩ, so these OTAs slewed and their delay grew with the swing (the eye centre
moved 16 ps later at code 5). The input OTA now runs at 14 µA a fin, S2's
feedback and cross-coupled OTAs at 10 µA and S3 at 11 µA a fin with 2.6 mA
into 199 Ω. The top-code eye is 77 mV at tt and 54 mV at ss.

Raising S2's feedback tail alone dropped b1's common mode to 0.34 V at ss and
gave a top-code group-delay spread of 7.5 to 13 ps. The b1 load resistors were
lowered with it, and both boost units were rescaled so that the two zeros stay
matched, which gives 3.7 ps at ss.

The ctle bench first referred its noise to half the input, because each side
was driven with the whole source voltage. It drives the input differentially.

The ctle bench first judged the group delay of one draw of threshold offsets
(seed 25) from the far end's source behind 50 Ω, 4.84 ps at ss at worst. From
the pad, on the circuit without offsets and at the trim that training's search
finds on it, code 3 spread 5.59 ps at ss and 4.82 ps at tt, and the seeded draw
5.15 ps. At codes 3 and 4 S1's left-half-plane zero sat below S2's
right-half-plane zero, and at 0.9 of the copy's share S2's own group delay
rose toward 8 GHz at every code. The bench now measures both circuits from the
pad and ``ctle_gd_spread`` takes the worse. Three changes were tried on the
bench's .ac decks at tt, ss and ff (development runs, transistors):

1. S2's cross-coupled share alone at 0.8 and 0.7 of the copy's took code 3 at
   ss to 4.67 and 3.86 ps, but code 7 rose from 2.20 to 3.22 and 4.26 ps.
2. S2's boost weights alone, scaled together from 0.8 to 1.5 at the 0.9 share,
   left the worst code at ss at 5.27 ps or more: code 3 wants more of S2's
   current and code 7 less.
3. Weights chosen as if a code's net gm followed its units alone (24, 74 and
   210 at a share of 0.75) left code 5 at 6.01 ps at ss, because the twin then
   carried 74 units at that code.

The built fix takes S2's share to 0.75, gives b1's dummy the 22 fins less
that keep b1 and b2 equal, and sets S2's weights to 40, 62 and 206, with each
code's net gm taken from the boost cell's own operating points. The worst
code spreads 4.48 ps at ss and the top code keeps 8.41 dB at ff (ctle bench on
commit d4fc789). A share of 0.7 gave 4.38 ps but left 8.31 dB at ff.

The model's superposition at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With S2's share at 0.75 the model bench's superposition error at ss rose from
7.45 to 13.18 mV against the project's 8 mV (signoff sim of the model bench on
commit e72ba98, whose circuit is commit d4fc789's, transistors). The CTLE is
no less linear at a given code: with the slicers held, the front end at ss
differs from the superposition by 7.60 and 7.83 mV at code 4 before and after
the change, and by 11.43 and 13.32 mV at code 5 (the model bench's front step,
development runs). What moved is the model's code. S2's lower Q took about
0.35 dB off every code's boost at ss (ctle bench at ss on commits 5cc53e7
and d4fc789), code 4's inner eye fell from 9.35 to
6.89 mV, under code 5's 7.15 mV, and training's rule on the model now takes
code 5, where the CTLE's response at full swing departs furthest from its
static DC transfer. The transistor lane still trains code 4 at ss and makes no
error (lane bench on commit d4fc789). Two changes were tried at ss
(development runs, transistors):

1. Code 4's boost brought back with S1's top weight at 330 or 350 units, or
   S2's at 190 or 222: code 4's eye came to 6.6 to 8.7 mV, short of 9.35, code 5
   still erred by 12.2 to 13.7 mV, and the group-delay spread rose to 5.0 to
   5.6 ps at code 4 or 7.
2. The output's cross-coupled pair, the pair driven furthest past its range,
   at a quarter of the copy's share or removed, with the output load and dummy
   set to hold the drop and the pole: code 5 erred by 15.0 and 15.2 mV and
   code 4 by 8.7 and 9.4 mV, as the gain fell to 0.50 and 0.45.

Neither is built. The error grows with the boost at the inner nodes, where the
input and boost pairs read 4 to 11 times their 1 % range at ss (the same
model bench), so holding code 5 within 8 mV needs the CTLE's inner swings lowered against its noise, the same
limit as its compression. The row stays pending at tt and ss.

Noise and the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts below were made on the CTLE at twice its size and current, and
neither it nor any attempt on it replaced the CTLE in use, whose figures are
in the datasheet.

The CTLE as first sized (7.35 mW at tt) gave 3.14, 3.42 and 4.22 mV rms of
output noise from 10 MHz to 40 GHz at codes 0, 4 and 7 at tt, and 3.02, 3.20
and 3.80 mV at ss (ctle bench, transistors). Its .noise contributions at tt,
code 0, put 50 % of the output noise power on node b1, 19 % on a1, 18 % on b2,
7 % on a2 and 6 % on the output section. S2's input OTA (11 fins, 110 µA) is
small against the feedback and cross-coupled OTAs and the 1.5 kΩ loads on the
same node, and more than half of the noise power lies above 8 GHz. Its
bandwidth falls from 14.4 GHz at tt to 8.3 GHz at ss. Small-signal matrices
taken from the transistors at each corner show why: every OTA's gm falls to
0.70 to 0.78 of its tt value at ss (the resistor spread alone would give 0.83)
and rises to 1.32 at ff, while the node capacitances move by only −4 % and
+6 %. The front-end eye at the slicer inputs over the 127 compared symbols,
with the seeded CTLE and slicers, was 40.4 mV and 0.25 UI at code 4 and
54.1 mV and 0.22 UI at code 5 at ss.

Three attempts were made. The CTLE figures below come from the ctle bench at
each corner. Each front-end eye is the lane bench's front-end transient (far
end, 6 dB channel with both aggressors, rx_term, bias, CTLE and twelve seeded
slicers) run at the corner on its own, and gives the height at the common
sampling instant and the width of the narrowest sub-eye.

1. S2's node b1 rescaled: input, feedback and cross-coupled OTAs three times
   larger and the forward OTA a third, so that S2's input OTA dominates the
   node. The input-referred noise to 8 GHz fell from 2.08 to 1.57 mV at tt,
   but S2's pole frequency and Q moved. The bandwidth rose to 22.8 GHz at tt
   and 15.5 GHz at ss, the output noise to 40 GHz rose to 4.29, 5.01 and
   7.03 mV at codes 0, 4 and 7 at tt, and the top code's group-delay spread
   reached 11.6 ps at tt and 35.9 ps at ss. Rejected.

2. The sizes refitted, at twice the current, on a small-signal model of the
   node admittances taken from the transistors at tt, ss and ff, for more
   bandwidth at ss. The bandwidth at ss rose from 8.3 to 11.3 GHz (19.7 GHz at
   tt, 26.7 GHz at ff), the group-delay spread stayed at or under 4.1 ps at
   every code and corner and the top code kept 8.6 dB at ff. The bottom code
   gave +0.3 dB at ff (row ≤ 0 dB), because the ff response no longer droops
   at 8 GHz, and the output noise at code 4 was 3.74 mV at tt and 3.18 mV at
   ss, no better than before. The larger cross-coupled OTAs compressed the
   upper sub-eye at ss: the front-end eye was 22.7 mV and 0.18 UI at code 4
   and 14.9 mV and 0.15 UI at code 5. Rejected.

3. Every OTA, dummy and boost unit at twice its size with half the load
   resistance, which keeps the response and halves the noise power. The ctle
   rows hold at every corner (top code 11.1,
   12.4 and 9.3 dB, bottom code −1.0, −3.4 and −0.4 dB, seven rising codes,
   group-delay spread 1.9, 4.1 and 2.1 ps at tt, ss and ff). The output noise
   to 40 GHz at code 4 is 2.46, 2.31 and 2.52 mV at tt, ss and ff, and the
   CTLE with its bias takes 14.6 mW at tt. The front-end eye is 58.4 mV and
   0.375 UI at code 4 at tt, 39.1 mV and 0.25 UI at code 4 and 54.2 mV and
   0.22 UI at code 5 at ss, and 47.9 mV and 0.65 UI at code 5 at ff.

The sub-eye width at ss stays at 0.25 UI, against 0.3 UI, and no code at ss
stays open 0.15 UI either side of its centre. The estimated inner eye with
the circuit's own noise (common-instant eye, less 2 × 7.03 × the output noise
at the code, less about 12 mV of crosstalk, wander and jitter) is 11.8 mV at
tt (code 4), −5.4 mV at ss (code 4) and −1.9 mV at ff (code 5), against
20 mV. Both rows stay unmet. The bottom-code row at ff needs the ff response
to droop at 8 GHz, which holds its bandwidth near 23 GHz at most, and with
the measured spread of gm that leaves about 10 GHz at ss. More bandwidth at ss
needs the absolute time constant tuned against a reference, which the block
does not have without a new port.

The model's inner eye
~~~~~~~~~~~~~~~~~~~~~

With the doubled CTLE the model bench gave ``model_inner_eye`` of 12.6 mV at
tt (code 6), −0.8 mV at ss (code 5) and 20.7 mV at ff (code 6), and
``model_inner_eye_circuit`` of 3.4, −9.4 and 3.1 mV (model bench, transistor
pulse responses). No code stayed open 0.15 UI either side of its centre at
1e-12, so each corner used its widest code.

A scratch analysis bounded what a CTLE of this kind can reach. It took the
channel's own network in numpy, rx_term at each corner's resistor and
capacitor spread, and a CTLE input load of 26 fF a side, which matches the
transistor pad response within 0.1 dB and 1.6° to 30 GHz. The CTLE was two
biquads, an output pole and the boost zero pair with a flat gain, and its
pulse responses went through the model's own 1e-12 eye with 1.2 mV times
the DC gain, 0.6 ps of jitter, peak-summed crosstalk and wander. On the
doubled CTLE's transistor response the scratch eye agrees with the bench's
linear eye within 2 mV. The whole eye scales with a flat gain while the
CTLE stays linear, so the figures below are per unit of DC gain.

* At one corner, with the low-pass free, the eye reaches 44 mV at tt with the
  boost peak at 6 to 8 GHz, but that low-pass has 16 ps of group-delay
  spread. Inside the 5 ps row the best is 26 to 28 mV with the peak at 6 to
  10 GHz (biquads at 10 GHz with Q of 0.8 and 0.55) and 28 to 34 mV with the
  peak above 17 GHz (biquads at 20 to 24 GHz with Q of 1.0 and 0.6). A peak
  at 13 to 17 GHz, where the doubled CTLE puts it, is the worst band: 16,
  15 and 14 mV at tt, ss and ff.
* The eye is sharply peaked in the zero frequency. Three percent away from
  the best costs about 4 mV.
* No CTLE of this kind inside the group-delay row kept the 1e-12 contour open
  0.15 UI either side of its centre at any corner.
* One design has to serve all three corners. Stage fits of the transistors
  move the biquad frequencies by 0.81 and 1.23 from tt to ss and ff, the
  first biquad's Q by 0.84 and 1.10, the second's by 0.85 and 1.06, and the
  zeros by 0.75 and 1.26. With these moves, eight codes whose zero frequency
  goes as one over the code, and the group-delay row at every corner, the
  best design found gives 15.2, 17.6 and 18.6 mV at tt, ss and ff (biquads at
  14 GHz with Q of 1.0 and 0.55). Without the row it gives 21.4 mV.
* The DAC bounds the flat gain G at the code in use. The outer threshold,
  twice the main cursor, plus about 25 mV of trim must stay inside the full
  scale of 281.5, 238.5 and 339.5 mV, and the main cursor is about 67, 77 and
  57 mV per unit of DC gain, so G can reach about 1.9, 1.4 and 2.8 at tt, ss
  and ff.

The row is therefore within reach of the technique on paper, at about 1.3
times the DC gain at tt and 1.15 at ss, against 0.69 and 0.59 at the codes in
use, but only if the transistors hold each biquad's Q and the zero frequency
within a few percent at every corner. The doubled CTLE's second biquad has a
Q of 0.45, 0.53 and 0.56 at ss, tt and ff, because the cross-coupled OTAs
that cancel the load conductance lose gm at ss, where the OTA tails reading
b2 and the input have 0.05 to 0.07 V across them. At ss that biquad is
nearly two real poles, one of them near 9 GHz, and the eye at ss is closed
at every code. Four attempts followed. The first two were judged by the
ctle and model benches at tt, ss and ff, the last two by the ctle bench's .ac
decks at every corner and a front-end transient at tt, and attempt 3 also by
the term and model benches. Power is the CTLE with its bias at tt.

1. S1 and S2 moved from about 18.5 to 16.5 and 15 GHz at tt (feedback OTAs
   at 0.81 of their size, input OTAs with them), S2's Q raised to 0.47, 0.59
   and 0.63 at ss, tt and ff by a larger cross-coupled OTA on b2, both dummies
   resized so that each integrating node pair keeps equal fin loading, S3's
   input pair at 360 fins for 1.3 times its gain, and the boost units set so
   that code 5 is the tallest code at every corner. The ctle rows hold (top
   code 11.6, 12.3 and 10.0 dB, bottom code −0.81, −3.89 and −0.06 dB, seven
   rising codes, group-delay spread 4.47, 4.35 and 3.66 ps), at 13.8 mW.
   ``model_inner_eye`` is 11.3, 13.5 and 28.0 mV at tt, ss and ff, all at
   code 5, and ``model_inner_eye_circuit`` −4.6, −3.2 and 5.3 mV. The ss eye
   opens, while tt falls 1.3 mV.

2. The boost units of attempt 1 at 0.94 of their size, to bring code 5
   nearer the tt optimum. The ctle rows hold (11.1, 11.7 and 9.5 dB, −0.78,
   −3.79 and −0.04 dB, seven codes, 4.84, 3.96 and 4.36 ps), at 13.7 mW.
   ``model_inner_eye`` is 13.7, 11.6 and 26.7 mV, all at code 5, and
   ``model_inner_eye_circuit`` −2.7, −0.9 and 4.5 mV. This is the best
   model eye found, and it was not adopted, because the lane bench on it made
   19 errors in 127 symbols at ss (code 4, smallest sub-eye 39.3 mV high and
   0.21 UI wide) and its energy at ff was 0.586 pJ/b against 0.6 (lane bench
   at tt, ss and ff, transistors), while the CTLE in use gives no errors at
   any corner.

3. The linearity fix, attempt 3 of this row. A 120-symbol transient of the
   far end, the 6 dB channel with both aggressors, rx_term, bias, the seeded
   CTLE and twelve held slicers at code 5, tt, was fitted at every node by
   least squares as a linear sum of the victim's symbols (3 pre- and 20
   post-cursors). On attempt 2 the residual is 0.6 % of the signal at the
   CTLE input and 32 %, 9.5 %, 9.3 %, 10.4 % and 10.8 % at a1, a2, b1, b2 and
   the output (13.7 mV rms, 38 mV at worst). The input pair reads ±200 mV,
   and the pairs on a2 read ±180 mV at 2.8 to 5 µA a fin, where a pair of
   this kit keeps its gm within 1 % only to about ±25 to ±40 mV. Node a1 is
   the difference of the input and feedback currents, so their clipping
   dominates it. Each 50 Ω leg of rx_term was split into 25 + 25 Ω with the
   coupling capacitor on the tap, so the CTLE reads half the pad swing while
   the pad still sees 100 Ω. S1 kept its input gm, so a1 and a2 swing half
   as much, and the OTAs that read a2 (feedback, cross-coupled, S2's input
   and boost) were moved to 7 to 11 µA a fin. Each boost OTA was split into
   slices of its own tail at one current density for every code, with an
   idle crossed copy of the fixed half that keeps the gate-drain coupling of
   both outputs equal. S2's input and boost OTAs were raised to 1.6 times
   their gm and S3's pair to 560 fins at the same current, for about
   1.25 times its gain. The loads were lowered and the cross-coupled OTAs
   enlarged to hold the node common modes. The residual fell to 1.4 %, 1.0 %,
   1.2 %, 2.2 % and 3.4 % (4.1 mV rms, 14 mV at worst), and the return loss
   rose to 14.4, 11.7 and 15.0 dB at tt, ss and ff (term bench). At tt the
   ctle rows held (top code 10.7 dB, bottom code −1.6 dB, spread at most
   3.9 ps, DC gain unchanged) at 18.3 mW. At ss the group-delay spread was
   12 to 19 ps at every code (ctle bench's .ac decks, transistors). The pairs
   at 9 to 11 µA a fin on a2 and b2, whose common modes fall to 0.40 to
   0.42 V at ss, are left with 0.07 to 0.09 V across their tails, so their
   gm and the Q of both biquads fall at ss. With the boost current of S2
   raised to 1.6 times, the model bench also refused the design at tt: the
   CTLE's DC transfer at code 7 falls beyond 0.24 V at the CTLE input, which
   the bench's DC sweep (±0.3 V at the CTLE input) reaches once the input is
   tapped. With S2's boost units at 0.8 of that size the transfer rises
   everywhere, the spread at tt is at most 5.1 ps, and the model bench gave
   ``superposition_error_mv`` of 5.6, 10.4 and 7.6 mV at tt, ss and ff
   (``superposition_linear_error_mv`` 31, 33 and 23 mV, the output section's
   compression, which the DC transfer carries), against 95.8, 18.2 and
   40.5 mV for attempt 2. ``model_inner_eye`` fell to 7.4, 2.6 and 17.8 mV
   (codes 4, 6 and 5), because the ss response is broken and the DC gain at
   the chosen codes is lower, and ``model_inner_eye_circuit`` to −29 to
   −32 mV, because the output noise at those codes rose to 5.3, 4.9 and
   6.2 mV from 3.5, 3.2 and 3.8 mV once S2 and S3 made up the gain that the
   tap takes. Rejected.

4. Attempt 3 with the pairs on a2 and b2 at 5.6 to 6.8 µA a fin and the
   same gm, so that their tails keep about 0.1 V at ss. The ss response
   recovered (code-0 spread 3.0 ps), but both biquads' Q rose at tt and ff
   (code-0 spread 6.9 ps at tt, bottom code +0.5 dB at ff). A coordinate
   search over the cross-coupled, feedback, forward and boost OTAs, the
   dummies and the loads found at best 7.3 ps at ss and 6.4 ps at ff, with
   the top code at 9.7 dB and 16.5 mW (ctle bench's .ac decks at codes 0, 3,
   5 and 7, transistors). The residual at tt, code 5, was 2.3 %, 1.5 %,
   1.9 %, 3.0 % and 5.5 % at a1, a2, b1, b2 and the output (6.4 mV rms,
   20 mV at worst). Rejected.

The bottom-code row at ff and the group-delay row at ss bound S2's Q from both
sides. Both hold with the cross-coupled OTA on b2 at 116 to 119 fins, by 0.03
to 0.06 dB and 0.2 to 1.0 ps. At 121 fins the bottom code at ff is +0.01 dB,
and at 116 fins with stronger boost units the spread at ss is 5.06 ps (ctle
bench's .ac decks, transistors). A slight mismatch of the two zeros (S1's zero
10 to 15 % below S2's) gave 20, 24 and 26 mV per unit of DC gain at tt, ss and
ff in a scratch run of the transistors, but 7.1 ps of group-delay spread at
code 7. ``model_inner_eye`` stays unmet at tt and ss, with its best at 11.6 mV
at ss (attempt 2), against −0.8 mV before. The flat gain that the analysis
needs asks for Q and zero frequencies that track over the corners, which is
the gm-to-node-conductance tuning of the pulse equalizer paper ("The tuning
systems") that the architecture leaves to later work.

The CTLE as built cannot be made linear at the full far-end swing at 0.7 V
while every ctle row holds. Three limits meet. The
output section's loads drop 0.24 V, so its pair steers 54 to 61 % of its tail
at the output's peaks of ±260 to ±290 mV at code 5, and a pair of this kit
holds its gm within 1 % only to ±110 to ±165 mV at its output whatever its fin
count (a pair's DC sweep, transistors). That part is memoryless, and the
model's DC transfer carries it. S2's boost OTA in attempt 2 has 1.3 mA of tail
and reads a2's ±180 mV at under 2 µA a fin, so it clips at every code above 0.
Kept linear on the tapped signal it needed 4.0 mA (attempt 3), which b2 cannot
carry inside its load drop at ss. At ss, with 0.39 V at its gates, a pair
keeps 0.09 V across its tail only up to about 6 µA a fin, where its 1 % range
is ±60 mV, against the ±75 mV that a2 swings at code 5 with the tap. A linear
CTLE therefore needs the node swings and the gm-to-conductance ratios held
over the corners by tuning, not by sizing, together with more headroom in S2
than the 0.24 V load drop leaves.

The model's inner eye on the divided input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the divided input the model bench gave ``model_inner_eye`` of −0.12, 6.82
and 3.45 mV at tt, ss and ff, at codes 4, 4 and 6, against at least 20 mV
(signoff sim of the model bench at each corner on commit e511eea, the model on
transistor pulse responses). The gain from the pad to the slicers is 0.70 at
the code in use, so the specification's 1.2 mV of input noise is 0.84 mV at
the slicers. Noise, crosstalk and the cursors all scale with that gain, and
the eye per unit of gain is −0.2, 9.8 and 4.9 mV, against the 28.6 mV that
the row needs at a gain of 0.70.

The model's own eye code was run again on the bench's pulse responses at the
code in use, with one part of the link taken out at a time and each step
keeping the ones above it (scratch runs of the model, not a bench).

=================================================== ======= ======= =======
Inner eye at 1e-12 (mV)                             tt      ss      ff
=================================================== ======= ======= =======
as the model bench computes it                      −0.12   6.82    3.45
with the CTLE's DC transfer taken as linear         7.23    18.07   11.62
and without crosstalk                               13.74   24.80   13.95
and without the cursors from post4 on and wander    30.98   39.56   31.14
and without post2 and post3                         48.91   58.98   49.15
and without pre1 and post1                          84.92   95.22   87.51
=================================================== ======= ======= =======

The cursors from post2 on take 35 to 37 mV of the eye at every corner, the
CTLE's compression of the outer levels 7 to 11 mV, and the crosstalk 2 to
7 mV. At the pad the channel's pulse carries 6.3 % of its main cursor at post2,
3.1 % at post3, 2.0 % at post4 and 11.5 % over the cursors from post5 on. At
the slicers (tt, code 4) these are 4.4 %, 2.4 %, 1.6 % and 9.4 %, so the boost
near 8 GHz leaves the skin-effect tail nearly as it was. A tail that decays
over tens of UI needs a gain step below a few GHz, and a first-order step of
1 dB with its zero between 1 and 3 GHz spreads the group delay by 6 to 11 ps
from 0.5 to 8 GHz on its own, against the 5 ps of ``ctle_gd_spread``.

Three attempts were made on this design. Each was judged by the model bench at tt, ss and
ff, and by the ctle bench's own .ac decks at every code rerun with the
attempt's cell (transistors). Attempt 3 was also run through the ctle and lane
benches at each corner.

1. Boost weights re-spaced. From code 3 to code 4 the boost at 8 GHz jumps
   from 0.5 to 4.0 dB at tt, and the pulse at the common instant goes from a
   pre-cursor of +0.6 mV and a first post-cursor of 5.2 mV to −1.3 and 2.2 mV
   per unit level. S1's weights became 58, 185 and 265 and S2's 30, 95 and
   162, which keeps each boost unit's fixed half and the top code as they
   were and puts codes at 1.6, 2.6 and 4.1 dB at tt. ``model_inner_eye`` was
   0.38, 8.48 and 3.95 mV at codes 5, 5 and 6, with ``superposition_error_mv``
   of 6.42, 5.06 and 3.20 mV (signoff sim of the model bench at tt, ss and ff
   on the CTLE of attempt 1, model). The new middle codes spread the group
   delay by 6.01 and 6.35 ps at code 3 at tt and ss and by 5.00 and 5.12 ps
   at code 5 (transistors). Before it, a scan of the weight-4 units of both
   sections from 0.85 to 1.15 of their size moved the inner eye by at most
   1.6 mV at any corner (the model bench's .ac deck rerun with each cell,
   model). Rejected.

2. The output section made more linear. The output's cross-coupled pair reads
   the whole output swing, about ±135 mV at the outer levels, while it stays
   linear only to about ±11 mV, so it cancels the load conductance near zero
   alone. At tt, code 4, the DC transfer keeps 0.72 of its small-signal value
   at +135 mV and 0.85 at −135 mV, while the row's noise scales with the
   small-signal gain. The cross-coupled pair on the output was cut to a
   quarter of the copy's share (20 fins, 26 tail fins), the output loads
   raised to 259.2 Ω to hold the 0.24 V drop, and a dummy of 140 fins placed
   on the output to hold S3's pole, without which code 3 spread 5.75 ps at
   ss. The gain from the pad fell to 0.55 at tt. ``model_inner_eye`` was
   1.72, 9.42 and 4.70 mV at codes 4, 4 and 6, and
   ``superposition_linear_error_mv`` fell from 42.5 to 19.1 mV at tt, but
   ``superposition_error_mv`` rose to 8.13, 7.91 and 3.50 mV (signoff sim of
   the model bench at tt, ss and ff on the CTLE of attempt 2, model). The
   ctle rows held (top code 10.3, 12.0 and 8.5 dB, spread at most 4.41, 4.69
   and 2.98 ps, transistors). Rejected, because the superposition error at tt
   is above 8 mV.

3. Attempt 2 at half its step, with the output's cross-coupled pair at half the
   copy's share (39 fins, 51 tail fins), loads of 251.6 Ω and an 80-fin
   dummy on the output. ``model_inner_eye`` was 1.59, 9.35 and 4.95 mV at
   codes 4, 4 and 6, and ``superposition_error_mv`` 7.64, 7.19 and 3.66 mV
   (signoff sim of the model bench at tt, ss and ff on the CTLE of attempt 3,
   model). Every ctle row held: top code 10.37, 12.00 and 8.49 dB, bottom
   code −1.70, −3.33 and −0.94 dB, seven rising codes, group-delay spread
   4.58, 4.84 and 3.09 ps, loop error 1.63, 1.79 and 1.34 % and phase margin
   68.5, 85.1 and 58.0° (signoff sim of the ctle bench at each corner on the
   CTLE of attempt 3, transistors). The lane made no error in 127 symbols at
   tt, ss and ff, with smallest sub-eyes of 38.64 mV and 0.508 UI, 44.80 mV
   and 0.320 UI, and 31.49 mV and 0.523 UI, at 0.326 pJ/b at tt (signoff sim
   of the lane bench at each corner on the CTLE of attempt 3, transistors).
   The ff sub-eye, which no row judges, is 31.49 mV against 31.73 mV before.
   ``model_inner_eye_circuit`` rose from −37.8, −37.0 and −37.1 mV to −28.7,
   −24.5 and −28.3 mV, because the CTLE's output noise at the code in use fell
   from 4.62, 5.19 and 4.73 to 3.92, 4.26 and 4.04 mV rms (same model bench
   runs). The inner eye gained only 1.7, 2.5 and 1.5 mV.

The row stays unmet, and analysis and these three attempts show it out of
reach for this CTLE on this channel. The parts that a change of the CTLE
reaches are the compression and the boost step. With a linear transfer and the
best code the eye at tt is near 7 mV, and the attempts moved it by under
2 mV. The rest is the channel's tail, which a linear-phase CTLE cannot remove
inside the group-delay row. Two scratch runs that moved time constants did no
better. With 250 dummy fins on every node of both biquads the eye was 0.10,
10.7 and 0.72 mV at a group-delay spread of 9.9 ps, and attempt 2 with its
output dummy at 300 fins, which lowers S3's pole against the pre-cursor, gave
1.44, 10.1 and 1.01 mV (the model bench's .ac deck and the ctle bench's .ac
decks rerun with each cell, model and transistors). More gain scales the eye
but leaves tt's eye per unit of gain under 3 mV. The gain cannot rise much in
any case, because the divided input that keeps the superposition error within
8 mV (49.6 mV undivided) holds it near 0.70, and the output's 0.24 V load drop
sets the swing that the output section carries linearly.

Attempt 3 is kept in the CTLE. It holds every row that held before, lowers
the CTLE's output noise at the code in use by 15 % and raises the inner eye
with the circuit's own noise by 9 to 12 mV. ``model_inner_eye`` stays on the
pending list with the figures of attempt 3.

The gm/g loop
~~~~~~~~~~~~~

The loop's figures below come from operating points of the replica, the
error amplifier and the trim DAC at tt, ss and ff and at the crossings, over 8
to 20 mismatch seeds, each seed searched as training searches (transistors,
runs of the design as it stood, before each fix).

The first error amplifier had three pairs on one mirror: the replica, the
ladder's reference and the trim. Pairs at 1.1 µA a fin read 20 to 30 mV and
steered 30 % of their tails, so the amplifier's gain fell to 3 to 6, and the
replica's pair and the reference's pair sat 50 mV apart in common mode, so
their gm differed and no trim could set the gain. The replica and the ladder
now meet in a resistor network at a single pair, which stays balanced and
linear, and a gain stage follows it.

With the trim summed at the amplifier, each search nulled the replica's offset
times its gain at the held bias. The next run moved the bias and with it that
product, so the searches converged by only half a step each at offsets near
the input (seeds at 1.38 to 1.42 against 1.5 after four searches). The trim
now acts at the replica's input, on its padding pair, and the searches settle
in two.

The comparator first compared the held level with the amplifier's output
directly. Above 0.5 V of input its output could not fall below its pair's
source, so the search ran to the top code at tt and ff. A second stage that
copies the load and its bias now makes the decision at any input common mode.
Holding the amplifier's output ahead of the gain stage put the comparator's
offset at the amplifier's input through a gain of 6 only, 2.4 % of gain at
one seed; the hold follows the gain stage.

A seed whose offset exceeded the replica's input inverted the replica at the
first run, drove the loop to its ceiling, and the searches then alternated
between two codes 54 apart (7 % of gain at ff). The first search now runs with
the loop held at its low end, and the code applied is the mean of the last two
searches. The worst seed of 20 then holds its gain within 1.8 % at tt and ss.

A replica read at 30 mV held its gain at its input step while the filter needs
its small-signal gm over conductance; the cross-coupled pair compresses at the
replica's output, and the ratio of the two moved from 1.026 to 1.076 over the
corners and crossings. The replica reads 18 mV.

A ceiling of three times the nominal cross-coupled current let the replica
latch at ff with the passives at 1.2; the ceiling is twice the nominal
current, which still reaches the gain at ss with the passives at 0.8.

With the loop in, the net conductance of a1 and b1 over their input OTA's gm
still rose by 16 to 22 % from tt to ss, while a2, b2 and the replica moved
3 to 4 %. The dummies that bring a1 and b1 to the capacitance of a2 and b2
were the cause (device parameters at the operating point, tt and ss). Their
slvt tails leaked 1.6 µA a device at 105 °C, and with the tail off, the
pair's source floats to the node, where a slvt pair at zero gate and drain
voltage still conducts 90 µS a device across the node, about a fifth of a1's
net conductance. The CTLE before the loop carried the same dummies, so part
of its loss of Q at ss came from them. The dummies are sram devices now; a
dummy conducts 0.15 µS at 105 °C, and every node's ratio follows the replica.

Sized with the loop on a scratch model that held the replica's gain ideally,
the CTLE's group delay at ss spread 5.01 ps at code 7 on the ctle bench, which
applies the trim that training finds, against at most 5 ps. The delay at
0.5 GHz stood 5 ps above that at 8 GHz: a doublet of the two boost zeros,
the right-half-plane one at S2 the lower. S1's weight-4 boost unit is 312
tail fins in place of 292, which moves S1's zero down to meet S2's at the top
codes and leaves codes 0 to 3 as they were; the spread at ss is 4.62 ps at
code 7 (ctle bench at ss).

With the loop in and every ctle row met at tt, ss and ff, the lane at ss made
no error but its eye was 0.227 UI wide against at least 0.3 (59.3 mV high,
boost code 4). The middle sub-eye was 0.52 UI wide and the outer two 0.24 and
0.23 UI: the input pair, at 4.5 µA a fin, steers nearly its whole tail at the
outer levels, ahead of every pole, and the compression squeezes the outer
transitions (57 % at 250 mV, ctle bench at tt). Three divisions of the input
were tried, each leg of rx_term tapped and S3 scaled by the division
(lane bench at ss, transistors): by 1.5, 0 errors, 56.4 mV, 0.281 UI; by 2,
0 errors, 49.9 mV, 0.461 UI; by 3, 0 errors, 40.0 mV, 0.453 UI. The division
by 2 is built. Scaling S3 did not make up the division, as it was meant to:
each section's gain is set by its load's drop and its pairs' density, so S3
at twice its fins, tails and cross-coupled fins on half its load has the
same gain, 1.461 at code 4 either way (DC sweep at tt, transistors), and the
divided input halves the small-signal swing at the slicers. Its larger
current drives the bus and the twelve slicers.

On the divided input the ctle bench missed ``ctle_gd_spread`` at tt and ss:
6.13 ps at code 3 at tt and 7.36 ps at code 3 at ss, against at most 5 ps
(signoff sim of the ctle bench at each corner, transistors, commit
a90ad65). At code 0, where neither boost unit injects, the delay rose
3 ps from 0.5 to 8 GHz, so both biquads' Q stood above the flat-delay value,
and codes 1 to 6 added a left-half-plane lead of up to 6.5 ps at 0.5 GHz, the
two zeros apart at the middle codes. A search over the six boost weights of
S1 and S2 at tt (47 sizings, each the bench's own .ac decks of all eight
codes) came no lower than 4.98 ps, because a weight change moves the fixed
half of its unit's tail and with it every other code. Lowering the
cross-coupled share of a2 and b2 to 0.87 of the copy's share lowers both
biquads' Q and flattens code 0's delay: 4.46, 4.49 and 3.12 ps at tt, ss and
ff at 0.87 (ctle bench at each corner, transistors, commit 3d81e9e), every
other ctle row and both loop rows still met, and 4.81, 4.73 and 3.30 ps at
0.9, and 5.12 ps at ss at 0.85 (the bench's own .ac decks of all eight codes).

At 0.87 the lane made no error at tt, ss and ff (lane bench at each corner,
transistors, commit 3d81e9e): 38.46 mV and 0.484 UI at tt, 45.75 mV and
0.297 UI at ss, and 31.57 mV and 0.516 UI at ff. A lower Q narrows the eye at
ss, so the share is 0.9, the highest of the shares tried (1, 0.95, 0.9, 0.87
and 0.85) that keeps the group delay within its row at tt, ss and ff: 46.62 mV and 0.3125 UI at ss, and 31.73 mV and 0.523 UI at ff (lane
bench, transistors, the netlists of commit eab60a0). The ff eye is lower
than the 35 mV that ``lane_eye_height`` asks at ss, the one corner where the
specification states the sub-eye and where the row judges it. The division by 2 on the earlier sizing had given 32.27 mV and
0.555 UI there. At ff code 4 keeps 3.1 dB of boost and its eye stands
32.8 mV high, while code 5's is 35.3 mV high and 0.156 UI wide, so the search
keeps code 4 (at 0.87). The outer sub-eye on the positive side is the
smallest: the thresholds sit at -43.5, 27.6 and 85.8 mV, 71 and 58 mV apart.
In a DC sweep at code 4 (tt, transistors, the CTLE's input driven directly)
the output carries 26.5 mV of offset from the seeded mismatch, and at
±125 mV in it keeps 0.75 and 0.63 of its small-signal value on the two sides,
while b2 keeps 0.88 and 0.83: the cross-coupled pairs on b2 and on the output
read their node's whole swing, which lies far outside their ±11 mV linear
range. Two changes were tried in the same DC sweep and .ac decks, not in the
lane: half the output's cross-coupled share, with its load raised to keep the
drop, takes the gain from 1.46 to 1.24 and the positive side's share at
125 mV only from 0.63 to 0.73, so the outer swing does not grow; S1's and
S2's input OTAs at 1.2 times their fins raise the DC gain and take the top
boost at ff to 6.5 dB, below its row. The ff eye stays at 31.73 mV, which no
row judges.


Lane
----

The first lane chose boost code 7 by peak distortion of small-signal pulse
responses, and made 92 errors in 127 symbols with sub-eyes of -75 mV. At full
swing the CTLE compresses at code 7: its inner nodes swing 210 to 275 mV and
the outer sub-eyes close, while a quarter of the swing leaves them open. The
lane then chose the code from a transient of the far end, channel and front
end at every code, which picked code 5 at tt.

With its thresholds and sampling instant taken from 48 symbols of that
front-end transient, the lane made 2 errors at tt, each a −1 read as −3. The
short pattern missed some of the worst neighbours of the lowest sub-eye. The
two best codes of the short screen were then run again over the 127 compared
symbols, and the placement came from the better of them.

After that change the lane reported 94 errors at tt, although every slicer's
decisions matched the symbols sent. The words were captured from 2 ns after the
release of rst, and with the new sampling instant they began at symbol 36,
after the first compared symbol, so the comparison settled on a wrong
alignment. Words are now captured from 1 ns after the release, and the
comparison aligns on the whole received stream and fails when that alignment
does not cover the compared symbols.

The lane then chose code 6 at tt and ss, whose common eye was the tallest, and
its smallest sub-eye was 0.19 UI wide at ss against 0.3 UI. At code 6 the outer
transitions are over-equalised, so the outer sub-eyes are tall and narrow. The
lane now takes the code whose eye clears the specification's sub-eye height and
width by the widest factor, in the tighter of the two. A 64-symbol screen still
ranked code 5 first at tt (0.55 UI), while over the whole PRBS7 period its
lowest sub-eye is 0.23 UI wide, so every code tried runs over the compared
symbols. The lane bench at tt now chooses code 4 and gives 0.33 UI.

A CI run failed after 2516 s. The part of its output that was kept did not
show the failing check, and the likeliest cause is the lane's 40-minute limit.
The lane took about 33 CPU minutes a corner and ran two simulations at a time,
while signoff hands each command one core, so three lanes and the other benches
shared the machine's cores. The code
search now climbs from code 4 towards the better neighbour, which takes three
or four front-end runs in place of ten, every bench runs one simulation at a
time, and the long transients run with the KLU solver and a 2 ps ceiling on the
step. Against 1 ps the ceiling moved the typical lane's eye by 0.6 mV and no
decision. In run B of the datasheet the lane bench took 917, 830 and 931 CPU
seconds at tt, ss and ff, and the whole CI run 1588 s on four cores.

The lane characterised its slicers and took its sampling delay at an input
common mode of 0.45 V, the offset bench's default, while the CTLE holds the
slicer inputs at 436.4 mV at ss (code 4), 458.0 mV at tt (code 4) and 484.2 mV
at ff (code 5). The DAC's step falls as the common mode rises (1.642 mV at
0.45 V against 1.398 mV at 0.484 V at ff, figures of the design review), so at
ff every outer threshold sat at 0.85 of its target. The lane now characterises
at the CTLE's output common mode at its corner and boost code, and its outer
thresholds lie 3.51, 3.37 and 3.80 % of their sub-eyes' heights from the
centres at ss, tt and ff (lane bench, transistors).

The lane's eye height took each sub-eye at its own best instant, although the
three slicers of a phase share one clock. At ff the outer sub-eyes open best
at different instants, so that figure was 57.02 mV against 48.92 mV at the
common instant (lane bench at ff). The lane now reports the height at the
common instant and each width there around its slicers' own thresholds.

rx_term
-------

The termination bench first loaded rx_term with 3 fF a side in place of the
CTLE and gave a return loss of 14.1 dB and a pad pole of 36 GHz at tt. Loaded
by the CTLE, the bus and the twelve slicers, it gives 13.4 dB and 23.7 GHz, and
the bench now fails when one of those blocks is missing.

Slicer and threshold DAC
------------------------

A NAND latch hung directly on the StrongARM outputs loaded them unequally, so
the slicer kept its last decision for inputs of ±1 mV. Two inverters on each
side now isolate the latch.

The aperture was 9.8 ps at ss with an 8-fin tail. The tail has 12 fins, which
gives 8.4 ps at ss and raises the kickback at ff from 4.1 to 4.5 mV.

The DAC settled in 9.9 ns at ss with 20 fF hold capacitors, too close to the
10 ns target. 15 fF gives 7.4 ns.

The DAC's full scale at ss was 225 mV, because it shrinks by twice the gap
between the DAC's and the signal's common mode. The DAC's common mode was raised
to 0.657·vdd (0.46 V at tt), which gives 238.5 mV.

Many seeded slicers in one deck did not reach an operating point (NaN at
reltol 1e-5). The offset bench runs at reltol 1e-4, whose trip points agree with
1e-5 within 0.014 mV, the latch has a preferred power-up state, and a deck holds
at most 20 slicers.

One-tap DFE
-----------

The first tap pairs hung their tail stack on the slicer's clocked tail, with
the switches on top. The node between the switches and the stack charged to
about 0.6 V while the slicer precharged and gave that charge back into the
falling drain at the clock edge, so the tap moved the trip by only 3 mV a unit
at 27 µA, even with a tail replica that tracked well. A stack to vss with no
clocked join fixed that, but its static current through the 2-fin precharge
devices left dn 120 mV low while the slicer precharged. Each pair now has a
clocked device between its switches and its stack, and the stack's top is held
at vss while the slicer precharges.

Without a dummy, the capacitance of the node between the switches moved the
trip by −20 mV at a = +3 at code 0. Each pair now has a dummy with crossed
gates, a clocked join and a stack of its own. A single off device in place of
the dummy's stack leaked about twice as much as the tail's stack of four and
left ±2.4 mV at code 0, and an off device with a floating source +1.2 mV. The
dummy's stack is four off devices, which leaves ±0.16 mV at a = ±3 at code 0.
With vtap and the tap nets at vss, the stacks' inner nodes had no DC path and
the operating point failed; 1 GΩ from each of them to vss mends it.

The tap's weight is not set by the stack's DC current, as the first sizing
assumed. With vtap held at 0.125 V the trip moved 2.969 mV with 60 kΩ of
degeneration and the same with the resistor open: the charge that the stack's
channel takes at the clock edge, which vtap sets, makes the weight. The stacks
and the replica in dfe_dac were sized on that, with the weight read by the dfe
bench.

The dfe bench's first trip search bisected each trip point in a bank run of
its own. A bank run of 2.8 ns took 98 CPU s at tt, and a search of 12 steps
would have taken about 20 CPU minutes a corner. The bench now reads each trip
from two trials by the latch's differential during regeneration, which needs
one bank run for the trips and one for the loop. Its first reading point,
where the larger differential reached 50 mV, fell inside the few mV that the
tap's own edge puts on the latch early in the evaluation, and pairs that
bracketed the trip read as if they did not; the bench reads at 150 mV. A bank
run with a 6 ps time-step ceiling took 56 CPU s against 98, but moved the trip
read from trials near it by 1.3 mV, and at 4 ps it changed the decisions of
slicers 5 mV from their trip, so the bank runs keep a 2 ps step.

A first loop test drew both trials of each trip from the loop test's own
slots. At ss the tap of a previous slicer decided 5 mV past its trip came too
late for the next slicer, whose trials then saw a smaller tap than the trip
they were meant to bracket, and the search wandered to trips near 0 mV. The
trips are now found with the previous phase driven hard, and the loop test
runs on them.

At ss the loop of one UI does not close with 5 mV into the previous slicer.
Each attempt was run with the dfe bench at ss:

#. The tap driver of the first cut, a 4-fin lvt pmos over a 2-fin nmos on each
   latch output (slicer of commit 4c6c2e5, dfe bench of commit c6b6dca): the
   latch output crosses half the supply 32 to 35 ps after the clock pin, but
   the tap net takes 45 ps from 10 to 90 %, because the driver follows the
   latch's slow fall. dfe_loop_slack −25.6 ps on the hop 1→2 and −23.2 ps on
   3→0, −2.3 and −0.5 ps on the short hops, and all 24 decisions of the loop
   test wrong.
#. An 8-fin slvt pmos over a 1-fin nmos, so that the net starts to rise as the
   latch output begins to fall: the long hops' nets reached 90 % 53 to 54 ps
   after the clock pin against 86 to 88 ps (the loop deck of attempt 1 with the
   driver changed). The 1-fin nmos, though, left the net at 0.12 V when the
   slicer decided again, and the net coupled back into the latch as a memory
   of the last decision, so the weight curve's search no longer converged.
#. The same pmos over a 2-fin nmos (commit 2d0040e): dfe_loop_slack −3.1 ps on
   the hop 1→2 and +2.2 ps on 3→0, +9.8 and +9.4 ps on the short hops, but all
   24 decisions of the loop test still wrong. Its tap nets reach 90 % before the
   next clock pin on three hops, yet the next slicer, 5 mV short of its trip,
   sees less tap than it does when the previous decision is fast. The likely
   cause, not shown by a run of its own, is that part of the weight is the
   charge that the switches' node takes from the drain while the next slicer
   precharges, which a tap that arrives at the clock edge does not give.
#. Holding the switches' node at vss while the slicer precharges, to take
   that charge out of the weight, left the previous slicer deciding against
   its drive 5 mV past the trip found for it, and the bench stopped.

dfe_loop_slack and dfe_loop_errors stay on the pending list at ss with the
third attempt's figures. The plan's fallback is a speculative first tap.

With the tap on at code 63, the trimmed slicers trip up to 21 mV away from
h1·a (offset bench at tt on commit a237c4f). The trims are found at h1 = 0,
and the tap tails' common-mode charge shortens the slicer's integration, which
multiplies the latch pair's own offset about 2.6 times. Seed 8 with only its
latch devices mismatched moves from 9.4 mV with the tap off to 25 mV with it
on, the tap devices' own mismatch adds 0.5 to 2 mV, and the shift is the same
for every a. With the trims found with the tap inputs held as the slice holds
them (below), the worst trip lies 12.88, 18.88 and 14.87 mV from h1·a at tt, ss
and ff, of which the tap's own share is 12.25, 19.0 and 13.5 mV (offset bench
in run N, the clean-clone CI of commit 186b76a). A trim found at the code in
use, with the tap inputs forced to a = +1 and then −1 and the two trims
averaged, would take the shift out, but it needs a way to force the tap nets
and a calibration step that the slice and the logic do not have.
slicer_offset and dfe_tap_offset stay on the pending list.

The offset bench ran past its 30-minute limit at ss and ff in the clean-clone
CI of commit 5d694e8. Its tap stage ran 36 decks of 21 slicers, 81 devices
each, and on every tap deck at ss source stepping failed before ngspice's
own fall-back found the point, 35 to 60 s a deck. Each deck now starts from
the operating point of its slicers' last deck as node sets (a tap deck from
their tap-off decks, with vtap from a deck of one dfe_dac), runs on KLU, and
takes nine slicers in place of 21: a 21-slicer deck at ff with the tap inputs
held failed every method or took minutes, where a cut of nine solved in about
3 s. The trips at a = ±1 are searched in a 16 mV bracket on the line between
those at ±3. Before the tap inputs were held, these changes left every figure
at tt the same but one trip, one 0.25 mV step apart, and took the bench from
959 to 640 CPU s. The bench now takes 812, 653 and 739 CPU s at tt, ss and ff
(run N).

With the tap pairs in its slicers, h1 at code 0 and the tails off, the lane at
ss read 4 of 127 symbols wrong (clean-clone CI of commit 5d694e8), where it had
read none before the DFE, the lane at ff read 1 and the 8 dB lane at tt read 2.
Each was a +3 read as +1 by the high slicer of phase 3 or phase 0, with 21 to
35 mV of margin at the slicer inputs at the clocks' instant. slicer_bank alone,
at the lane's DAC codes and common mode at ss, decided such inputs right, so the
slicers were sound and their trims were not. The benches found the trims with
every tap input low, which the slice never has when it decides: once the
previous phase has decided, one input of each pair is high and its switch hangs
its node on dp or dn.

A first trial held the tap inputs at a = −1 in every bench (commit 198b79b).
The lane at ss and the 8 dB lane then read every symbol right, but with the
switches on the model bench's .ac and DC runs took 9 and 15 minutes each at tt
against about half a minute: at some boost codes both of ngspice's gmin
steppings failed on that deck and only source stepping found the point. It was
taken back (commit 345195a). Only the offset bench's decision decks, which find
the trims for the offset, model, lane and 8 dB lane benches, now hold the
inputs (commit 4072dff); the front end's .ac, DC and transient decks keep them
low, where they load nothing but the slicers' drains. With that change alone
(the lane bench at ss and ff and the lane8db bench at tt on commit 036ad5b with
it, transistors) the lane reads every symbol right at ss (43.14 mV by 0.430 UI)
and at ff (32.20 mV by 0.273 UI), and the 8 dB lane at tt (25.32 mV by
0.227 UI).

Clocking
--------

The clk_buf edge was 19.2 ps at ss with an 8-fin output stage. The output stage
has 16 fins and the first stage 5, which gives 12.9 ps.

The reset chain in rst_sync left 21 ps between a stage's output and the next
phase's edge at ss, and about 10 ps of slack at ss once it was widened, because
each retiming stage was a flip-flop with 62.5 ps from the previous phase. The
retiming stages are now latches that are open while their phase is high, so a
late reset still passes until the phase falls. Each divider now has 80 ps at ss
between its reset and the edge that takes it, and a run with the phases 55 ps
apart keeps the order.

With every wire load doubled (``make wires`` on the netlists of commit ba0b88f,
transistors), the clocking bench at ss put all eight releases of rst out of
order, and the lane at ss made 20 errors in 127 symbols, every one on phase 3.
Each rst_p fell about 52 ps after its phase rose, and the divider had to take
it before the same phase fell, which left 67 to 74 ps. Dividers 0 to 2 missed
that half period and started a period late, while divider 3 just made it. Every
retiming stage is now a latch that is open while its phase is low, with one
more such latch on ck0 after the second synchroniser flop. Each rst_p settles
in the low half and its divider takes it on the following high half, 196 ps
later at ss with doubled loads (``clocking.sync_reset_setup_ps`` of ``signoff
sim signoff/pam4rx.toml clocking --corner ss --at wire=2`` on commit 60aaf29,
with no release out of order). The dividers start a half period later than
before, at most 0.91 ns after the release.

Dynamic (C2MOS) demux and divider stages found no operating point at ff with the
clocks stopped, since a dynamic node floats while its clock is held. Every stage
is static, and a test holds the operating point at ff with the clocks high and
low and rst high and low.

A first dynamic divider gave ck1g 497.8 ps high and 502.2 ps low at tt, because
its slave pulled up on one clock and down on the inverted clock an inverter
later. That divider was replaced.

ck2gb lagged ck2g by 5 to 9 ps with a 2-fin balancing pass gate. A 1-fin pass
gate brings this to about 2 ps.

The synchroniser's flip-flops power up in either state, so at ss rst0 fell and
rose again before the reset reached it, and the clocking bench stopped. The
bench counts only the falls after rst is released, and fails if any rst_p is
not asserted at the release.

The clocking bench stopped with "Timestep too small" at ss where PWL sources had
breakpoints a rounding error apart. It runs with ``.options minbreak=1e-15``.

Slice
-----

With its supplies as the last of 146 ports, rx_slice came up unpowered:
ngspice read a port past its hundredth, named as a parameter of the deck
(``vdd``), as that parameter. rx_slice lists its supplies first.

The lane was then run on the codes that rx_logic trains on the model's table
(model step, training in the logic bench, then the corner's whole transistor
deck at the trained boost code, thresholds and phase; transistors, one
``signoff sim`` lane run a corner). On the present CTLE it made 26 errors in 127 symbols at tt (boost code 6), none at ss
(code 5, model agreement 2.5 %) and none at ff (code 6). At tt and ff the
model's common instant was 36 and 37 ps earlier than the transistor eye's
best, and the transistor eye at the model's instant was shut (−55 mV at tt),
so model_agreement read 216 % at tt and 665 % at ff. On the doubled CTLE of
the second attempt at the model's inner eye, training chose code 4 at tt and
the lane made 5 errors. Its transistor eye was shut at every instant
(−16 mV at best), while the model showed a 101 mV pattern eye.

The cause is the CTLE's response at full swing, which no small-signal run
shows. A 300-symbol transient of the front end at tt and code 6, fitted by
least squares as a linear sum of the symbols sent, leaves a residual of 0.3 %
of the signal at the CTLE input, 21 % at the first integrating node, 11 % at
the second and 14 % (16 mV rms) at the output. With the far end at a tenth of
its swing, the model's superposition of .ac pulse responses follows the same
transient within 2 mV rms. The model's one static transfer from a DC sweep
cannot stand for this, because the compression starts in the first section,
ahead of the biquads' memory, and the boosted transitions swing the inner
nodes well past the DC levels. The model bench's own check shows it as a
superposition error of 90 mV at tt and 27 mV at ss. At code 6 the model's
eye has two openings, at about 140 and 178 ps, and the transistors keep only
the later one. No single pulse response stands for this front end. A pulse
taken from a full-swing step (−3 to +3) peaks 20 ps after the .ac pulse and
misses the same transient by up to 100 mV rms, and the best pulse that a least
squares fit of the transient can give still leaves 12 to 20 mV rms. The front
end has to be linear over the swing that it is given, or the model has to
follow its large-signal response pattern by pattern.

An input attenuated by a resistive tap in rx_term was weighed and given a
design review before any design work. It doubles the noise referred to the
pad, a pair at ±100 mV still compresses 4.5 to 11 %, and S3 cannot restore the
gain without compressing itself. Built with the inner node swings scaled
down (attempt 3 in The model's inner eye), it cut the model bench's
superposition error to 5.6, 10.4 and 7.6 mV at tt, ss and ff, but broke the
group delay at ss and lowered the inner eye, so it was not adopted. The lane
bench therefore still chooses its code from its own transients, and the lane on
trained codes waits for a front end that is linear at full swing or a model
that follows its large-signal response.

On the divided input the lane was first run on the codes that rx_logic
trained when it still applied the code of largest margin with none eligible
(the lane bench at tt, ss and ff on commit e511eea with the trained path,
transistors for the lane and the model for training). It made no error at any
corner and the model's eye agreed with the transistors' within 7.5 %, but
training chose code 5 at tt and ss and code 6 at ff. At ss code 5 led code 4
by one LSB of margin, and its smallest sub-eye was 0.172 UI wide against the
0.3125 UI of the code 4 that the lane had chosen for itself, and at ff an
outer threshold lay 16.75 % of its sub-eye's height from the centre. Training
now measures each code's width by walking the phase code out from the centre
and applies the widest code when none is eligible (rx_logic, Training).

The lane on the codes that rx_logic trains on the model's table of its corner
(signoff sim of the lane bench at tt, ss and ff on commit a31d7a4, transistors
for the lane and the model for training) made no error at any corner, but its
smallest sub-eye at ss was 0.297 UI wide around the thresholds in use, one
step of the eye's 1/128 UI grid short of 0.3 UI. The upper sub-eye at ss set
it, and it narrows quickly once a threshold sits more than 2 mV below its
centre. Two causes placed the trained thresholds away from the transistor
sub-eyes' centres.

rx_slice did not pass on the seeded offsets of the CTLE's output cross-coupled
pair, which the CTLE gained after rx_slice was written, so the lane's CTLE
lacked an offset that the model's CTLE carries. At ss the lane's CTLE output
sat at 30.5 mV with no input, against 25.8 mV in the model step's clocked
transient of the same run, and the model's sub-eye centres lay 3.4, 3.0 and
1.9 mV below the transistors' from the lowest up. The same bench with the
search of commit 9d004a0 gave 30.0 against 26.6 mV at tt, and a lower sub-eye
centre 3.2 and 3.0 mV below the transistors' at tt and ff. The slicers' trims
and DAC steps, and the common mode at which they were characterised (468.8,
399.4 and 501.7 mV, against 468.7, 399.2 and 501.7 mV at the trained code),
agreed with what the lane's slicers see. rx_slice now passes every seeded
offset on, and a test checks that each offset that the lane draws reaches its
device.

The second cause was training's own noise. Each edge was where the first error
fell in 16 counted cycles, 64 decisions at each slicer and half of the PRBS7
patterns, on a front end with the CTLE's own noise of 4.7 mV rms. Trained
outside the benches on that run's ss table with seeds 1 to 16 of the front-end
model, the outer thresholds lay 2.6 mV rms from the model's noise-free sub-eye
centres and up to 8.2 mV off. An edge is now where a slicer errs on 4 of 128
counted cycles (rx_logic, Training), which on the same table and seeds gives
1.2 mV rms and at most 3.4 mV.

With both changes (signoff sim of the lane bench at tt, ss and ff on commit
9d004a0) the lane makes no error at any corner. Its smallest sub-eye at ss is
47.4 mV high and 0.359 UI wide, the worst trained threshold lies 6.8, 3.6 and
11.3 % of its sub-eye's height from the centre at tt, ss and ff, and the
model's eye agrees with the transistors' within 7.1, 5.4 and 5.3 %. The model's
sub-eye centres lie within 1.5 mV of the transistors', and at tt and ss the
lane's slicer inputs follow the model step's clocked transient within 0.9 mV
rms. Training takes 44.5, 48.1 and 44.9 µs, of which the longer search steps
add 14.3 µs to the eight codes. At ff training now applies code 4 (widths of 6
and 4 phase steps at codes 4 and 6, neither eligible), whose smallest sub-eye
there is 30.4 mV high.

On the CTLE whose output pair has half the copy's share (signoff sim of the
lane bench at tt, ss and ff on commit c09eff9, which also holds the two
changes above) training applies codes 4, 4 and 6. The lane makes no error,
its smallest sub-eye is 36.4 mV and 0.500 UI at tt, 43.0 mV and 0.430 UI at
ss and 31.6 mV and 0.273 UI at ff, the worst trained threshold lies 5.6, 6.0
and 10.2 % of its sub-eye's height from the centre, and the model's eye
agrees with the transistors' within 2.3, 0.6 and 6.9 %.

Crossed corners
---------------

``make crossed`` ran the term, ctle, offset and clocking benches on the
netlists of commit a87a9df at four crossings of the specification's ranges
(doc/crossed_corners.rst, transistors). Every row of term, offset and clocking
held. The CTLE did not hold its group delay with the passives moved against
the devices. With resistors and capacitors at 0.8 under ss its group delay
fell from 48.6 ps at 0.5 GHz to 36.8 ps at 8 GHz already at code 0, a spread of
11.8 ps, and 33.7 ps at code 7. With them at 1.2 under ff the spread was
14.3 ps and the bottom code boosted by 0.82 dB. The biquads' Q rests on the
cross-coupled OTAs cancelling the load resistors' conductance, and the two
zeros on boost currents against section currents, while the integrating
capacitance is mostly device capacitance, so a resistor or capacitor spread
that the bias does not follow detunes both. A tuning of the time constants and
of gm against the load conductance, as in the pulse equalizer paper's "The
tuning systems", is the cure; it is not built, and the crossings stay listed.

After the reset chain was mended, the clocking bench ran again at the four
crossings on commit d545c32 (``signoff sim signoff/pam4rx.toml clocking`` with
each crossing's ``--corner`` and ``--at`` settings, transistors). Every row
held, with no release out of order and at least 210.9 ps between each reset and
the edge that takes it.

Faults and sign-off
-------------------

The first circuit fault, the weight-4 boost unit steered the wrong way, was
tried at tt alone, where the ctle bench counted 3 rising codes. In the CI run
of commit 7f9169d the faulted CTLE's response at code 0 at ff never fell 3 dB
below its low-frequency value inside the sweep, so the bench stopped with that
error at ff and signoff counted no row that went from pass to fail. The fault
stayed in as a listed miss, and a second slip, S2's boost taking the code's
upper bits in swapped order, was tried at tt, ss and ff before it was added
(3 rising codes at every corner, ctle bench, transistors). Both faults now run
the short bench ``ctle_ac``, the trim search and each code's .ac deck, which
reads no bandwidth and prints the boost figures whatever the response at code
0 does. Each fault gives 3 rising codes at tt, ss and ff against the 7 of the
design (``signoff sim`` of ``ctle_ac`` on patched copies of commit 2442297,
transistors), in 45 to 120 CPU s a corner against 600 to 1,100 for the whole
ctle bench.

The fault tap_at_pad, the coupling capacitors wired to the pads, was caught by
the model bench's superposition row, which reran the whole model bench at every
corner (17 to 20 CPU minutes each). A short bench of the model at one boost
code, its link against a transient of the front end with the slicers held, did
not catch it: at code 2 the faulted front end's superposed samples still lay
within 4.9, 4.5 and 3.5 mV of the transient at tt, ss and ff against the 8 mV
bound, because the CTLE's DC transfer, taken on the same faulted circuit,
follows most of the doubled swing, and at code 4 the good design already
missed the bound at tt (8.8 mV). The short bench ``model_front`` therefore
also prints the swing at the CTLE's input over the pad's from its .ac runs,
which the termination's taps set to a half: 0.477, 0.482 and 0.468 on the
design and 0.936, 0.964 and 0.953 with the fault (``signoff sim`` of
``model_front`` on commit 8870fdd and on a patched copy of it, transistors, 130
to 160 CPU s a corner), and the fault fails that row.

A CI run failed after the logic landed, because the pending rows of the three
logic rows stayed after those rows were met, and the new project row
``model_inner_eye_circuit`` had no pending row. The list now holds only rows
under which something fails, each with its figure.

The clean-clone CI run of commit 4f38ce0 (run D) failed on a pending row
``pam4rx:spec:lane_eye_height`` that had been written for the lane's ff eye of
31.73 mV. That row judges ss alone, where the specification states the
sub-eye, and it was met there, so nothing failed under the pending row. The
row was removed; the ff eye is recorded under CTLE, The gm/g loop.

Model
-----

The first statistical eye took about 100 CPU seconds a code, because its tail
sums used a BLAS dot product that spread over every core of the machine. The
sums are elementwise products, and the tail search runs on a grid, which takes
about 3 s a code.

The first pulse responses took the lowest point of the fine sweep (125 MHz) as
DC. The channel droops 7 % below that frequency with time constants of tens of
UI, so those pulses lost part of the long tail. Below 125 MHz each pulse now
follows the pad's own low-frequency sweep on a 4096 UI window, and the tail
beyond the kept cursors joins the wander term.

The sampling-instant run cost 226 CPU seconds at a fixed 0.5 ps step. A 2 ps
ceiling on the step gives the same 21.67 ps at tt in 75 s.

The eye scan stopped at code 7, where a main cursor at the edge of the scanned
instants was not positive and raised the inversion error. The inversion check
now applies to the pulse as a whole.

``make tables`` stopped after the model bench, because ``signoff sim`` exits
non-zero while a model row is missed. The target ignores that status, and the
copy still fails when the bench left no table.

The model's code in use fell back on the code open over the widest span when
no code was eligible, while training applies the code of largest margin at the
centre phase. The model now ranks the codes by training's own rule. At tt both
rules give code 6, the code that the logic bench applies on the model's
typical table (model bench and logic bench at tt); ss and ff were not rerun.

Logic
-----

The PRBS7 checker locked on an idle input of all zeros, which is the stuck state
of the PRBS7 register. The registers case of the logic bench caught it. A word
predicted from an all-zero seed no longer counts toward lock.

The no-lock case ended with TIMEOUT in place of NO_LOCK, because the step timer
was not restarted when the last lock wait handed over to the apply step. The
timer now restarts at every change of step.

The Icarus reset test sampled 167 of the 200 output bits and dropped
``data[31:0]``. A stub whose outputs are deliberately left without reset caught
it. The sampled width is now exact and checked when the test starts.

The first RTL synthesised to 25,064 generic cells. Trim writes indexed by a
variable with 32-bit index arithmetic, a second read multiplexer and redundant
adders were the cause. The trims are a per-code array with one read
multiplexer and one shared adder for each outer threshold, and NO_EDGE is taken
from the saturation of the output code, which gives 15,060 cells.

The headroom case first set a trim of 200 codes, which the typical DAC cannot
reach, since its output clamps near 179 codes. The trim is now placed at 90 %
of that slicer's own range.

On the typical table of the divided input (the model bench at tt on commit
eab60a0, written into tests/cases/frontend_tt.tab by ``make tables``) the
normal and retrain cases fail (logic bench at tt). Training finds no eligible
code, applies code 5 with 22 LSB of margin and its verify passes, but the
bench's long run of 102,400 symbols then makes 2 and 1 errors. The cause is
the front end, not the logic: the table carries the CTLE's own noise, 4.7 mV
rms at code 5, where the model's inner eye with that noise is −37.8 mV at
1e-12. The table was not replaced by an older one; ``logic_bench`` stays
pending, and the planted capture-order fault, which that row used to catch,
with it.

Each search edge then rested on the first error in 16 counted cycles, so it
moved with the model's noise by several LSB. With an edge where a slicer errs
on 4 of 128 counted cycles (signoff sim of the logic bench on commit 9d004a0),
training on the same table applies code 4, the normal case's 102,400 symbols
and the retrain case pass with no error, and all 23 cases pass. logic_bench
has left the pending list, and the capture-order fault takes it from 0 to 9
failures (the same bench on a copy of that commit with the patch applied).

With one set of trims (below, Flow), one of the four noise seeds of the logic
test on edge stability ended training in a failed verify at code 3. No code of
the model's typical table is eligible, so the widest code is applied, and code
3 (about 11 LSB of margin) and code 4 (about 21 LSB) differ in width by a step
or two of noise. Seed 4 found code 3 a step wider, applied it, and verify saw 3
symbol errors in its 4096. The same happens with eight sets of trims: the logic
of commit 386b882 ends in VERIFY at code 3 on seeds 24, 53 and 87 of seeds 1 to
100 (the train case of the Verilator bench on the kept typical table), so
seeds 1 to 4 had passed by their draw. The width walk now counts its centre step
over 4096 symbols, as verify does, so a code whose centre errs in that many
symbols has no width. With the edge search at 6 error cycles of 192 in place of
4 of 128, the outer codes of seeds 1 to 4 then lie within two codes of each
other, and all 23 cases of the logic bench pass (signoff sim of the logic bench
on commit 9742691). Over seeds 1 to 200 on that commit, 188 apply code 4, 4
apply code 5, 4 apply code 3 and pass, and 4 end in VERIFY at code 3, so the
failure is rarer but not gone. It follows from a typical eye that closes at
1e-12, and verify counts too few symbols to tell such codes apart on its own.

Two other cures were tried and dropped. Every width step at 4096 symbols made
the walk of an eligible code on the synthetic base take longer than the
4096-cycle TIMEOUT, and at 2048 symbols the wide code of the fallback case on a
noisier base lost its lead, so the tall code was applied. Storing the winner's
trims instead of calibrating it again changed the rate of failed verifies by
less than the draw shows (3 in 200 against 4). It was kept all the same,
because the second calibration closed the series switches once more and could
move a trim by a step after the thresholds were centred on the first
(doc/design_review.rst, Review of one set of trims).

Host writes to BOOST, PHASE and TUNE took effect a cycle after the transfer
on the trial logic, with busy read in the cycle they took effect, so a write in
training's last busy cycle landed on the trained code. The logic bench's
busy_writes case shows it at the fourth of its six skews (boost 7 applied in
place of 4). busy is now taken with the transfer, and the case passes.

A wait of 4 µs after each closing of the series switches, in place of 2 µs,
would leave a third of a DAC step of the charge that the CTLE's input shares
with the coupling capacitor, against about 0.6 of a step. It took training on
the synthetic base to 88.8 µs, and on the typical table seeds 1 to 4 then
applied codes 3 and 4 and the fallback case on a second synthetic base applied its
tall code, because the longer wait moves every later noise draw. The 2 µs wait
stands, and the residual is on the pending list (closing_residual).

Logic timing
------------

rx_logic first went through the kit's OpenROAD flow with a worst setup slack of
−3.1 ns at the slow corner after the floorplan (RVT cells, 1 GHz, 5 % derate),
and −1.5 ns with SLVT cells. Training's datapath was written for function
alone: the eye openings, the maximum and minimum over eight of them, the
headroom compares and the state change sat in one cycle, the effective codes and
the APB read multiplexer ran straight to their ports, and one inverter released
the reset of every flip-flop into the falling-edge capture flops half a period
later. The flow maps every adder, incrementer and compare to a ripple chain, and
a counter split into two halves was merged back into one chain of 17 stages.
The extremes, the headroom check and the threshold proposals now take a cycle
each, with waits in the place and centre steps, the slice controls and APB read
data are registered, the capture flops have no reset, and each long counter
steps its upper half on a registered flag that its lower half is full. The
worst slack after the floorplan is +61 ps with RVT cells (+33 ps with LVT), and
training takes 25.48 µs in place of 25.41 µs, with the same decisions.

Flow
----

The flow bench first measured the derate as 5.53 % on a flow run with a 5 %
derate, because it took the data delay as the arrival less the launch clock's
latency, and the clock paths carry their own derates (the FO4-scaled ones). The
derate is now measured from the arrival at each corner's worst register paths as
the SDC derates it and again with the data derates at 1 and at 2, which leave
the clock's latency as it was, and the same final database gives 5.000 %. A
hook that read the project's SDC again at every stage, added in the belief that
``write_sdc`` drops ``set_timing_derate``, was removed: the SDC of every stage
carries the derates.

The stock flow of rx_logic was meant to run in CI as the bench ``flow``, with
its planted fault run a second time. On one thread, which signoff gives each
bench, the first full run spent 12 CPU minutes in pin access at the global
route, 12 more in pin access at the detailed route and about 30 in the detailed
route's first pass, near an hour in all, against a CI budget of about 5,600 CPU
seconds left for the whole of it on two cores. The flow and its fault run
outside CI (``make flow``, with its own sign-off configuration), and the flow
rows stay on the pending list with the figures of that run. The stock
per-stage metric reports, which took about ten CPU minutes at the global route
alone, are switched off.

A trial to bring the flow into CI cut rx_logic from 14,309 to 9,792 cells
(yosys with read_slang, the slow RVT library) by keeping one set of trims and
calibrating each code again just before its eye search and the winner once
more before relock, gave every register but the output flops a synchronous
reset, so that the flow no longer ties the set pin of about 2,000 resettable
flops, and padded every cell by one site, which took pin access from 4.3 to
0.4 CPU minutes a routing stage. At 40 % utilisation and a density of 0.5 the
whole flow then took 2,309 CPU s on one thread, with 32.7 ps of setup slack at
the slow corner, 13.4 ps of hold slack at the fast, 5.000 % derate and no
route violation (the flow bench on one thread on that trial over commit
e04f242). The detailed route's first two passes took 11 minutes each whatever
the cells' spacing, so the flow stays above the 20 CPU minutes aimed at. The
trial is not adopted: training takes 61.8 µs, and on the typical table of the
CTLE of commit 6581100 one of four noise seeds of a logic test ends in a
failed verify at code 3, which the logic with eight sets of trims does not.

The trial's logic was taken up with the verify mended (Logic), and the flow
bench now runs in CI. Its cost was sought in the flow's settings, with four
flows of the logic of commit 9742691 on one thread each, side by side. The
detailed route's first pass took 12.0 CPU minutes with the trial's settings,
11.5 at 30 % utilisation and a density of 0.4, 11.4 with two sites of padding
and 11.5 with both, so the cells' spacing does not move it. ABC's area script
gave 12,317 cells against 11,697 and a longer clock tree and global route, so
it was dropped. Repairing after the tree only the worst 5 % of the endpoints
short of the setup margin (TNS_END_PERCENT) took that repair from 95 to 60 CPU
s with the trial's placement (55 to 91 s with the others), because it no longer
works at the output ports' paths, which never reach the 40 ps margin. With it the
whole flow takes 2,349 CPU s on one thread, 2,012 of them in the detailed route
(run L1 on commit 49497bc, pam4rx datasheet, Logic layout), so the 20 CPU minutes
aimed at are not reached. The first two passes route every net again and cost
about the same, so the route's cost follows the cell count, and the next saving
has to come from a smaller train_seq.
