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
gain without compressing itself, so it was not adopted as it stood. The lane bench
therefore still chooses its code from its own transients, and the lane on
trained codes waits for a front end that is linear at full swing or a model
that follows its large-signal response.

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
