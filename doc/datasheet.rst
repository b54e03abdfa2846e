pam4rx datasheet
================

pam4rx receives 16 GBd PAM4 (32 Gb/s) from a 10 mm package channel. The pad
signal is terminated in 100 Ω and AC-coupled into a linear-phase gm-C CTLE,
whose boost comes from a pair of zeros of equal frequency and opposite sign, so
the boost code changes the gain at 8 GHz and not the group delay. The CTLE
drives a bus of twelve StrongARM slicers, three on each of four 4 GHz clock
phases. Each slicer has its own 9-bit threshold DAC, which carries both its
offset trim and its threshold. A transistor 1:2 demux on each phase's 2 GHz
clock gives 24 bits at 2 GHz, and ck1g at 1 GHz for the logic.

rx_logic, on ck1g, trains the slice: offset trims at every boost code, the
boost code, the outer thresholds and a sampling phase, on PRBS7 from the far
end. The statistical model predicts the slice's eye from transistor runs of
its blocks, and its tables are the front end that the logic is trained on in
simulation.

The figures come from run J, which is ``.ci/run`` on a clean clone of commit
02566e1 on 8 cores with nothing else running, with ``signoff run
signoff/pam4rx.toml`` at every corner. The blocks and the model gave the same
figures in run H, the clean-clone CI of commit b9040a8 on the same netlists.
The machine ran 1.3 to 1.6 times slower in run J than in run H, and the CPU
times below are run J's. Where a section names a later run (a bench on commit
d4fc789, whose CTLE is the one shipped, or run Q, the model bench on that
circuit), its figures replace run J's. Each table says whether its figures
come from ngspice runs of the transistor netlists on the ASAP7 models (with
estimated wire loads and no extracted layout), from the statistical model
built on them, or from the logic's RTL.

Ports of rx_slice
-----------------

============== ========= =================================================================
Port           Direction Function
============== ========= =================================================================
vdd, vss       supply    0.7 V ±5 %
padp, padn     in        differential pad, 150 fF and 25 + 25 Ω to a decoupled centre tap a side, the CTLE coupled at the tap between
ck0 .. ck3     in        4 GHz clock phases, CMOS, phase p sampling symbols 4n + p
rst            in        active high, asynchronous; released, the dividers start in order
cal            in        high to open the series switches and short the CTLE input to vcm
b0 .. b2       in        CTLE boost code, b0 the LSB, static
cS_0 .. cS_8   in        signed 9-bit threshold code of slicer S (0 to 11), cS_8 the sign
d2g0 .. d2g23  out       d2g[S] the earlier and d2g[12 + S] the later decision of slicer S
ck1g           out       1 GHz clock for the logic, from phase 2's divider
trun           in        high runs the gm/g loop, low holds the cross-coupled bias off
tcal           in        high while the loop's trim is searched, with the loop held
trim0 .. trim8 in        signed 9-bit trim of the gm/g replica, trim8 the sign, static
tcmp           out       trim comparator, high while the trim lies below the replica's null
h0 .. h5       in        DFE tap weight h1, h0 the LSB, static; 0 turns the tap tails off
============== ========= =================================================================

Slicer S = 3p + j samples on phase p, with j = 0, 1 and 2 for the low, middle
and high threshold. A decision is high when the differential input exceeds the
slicer's threshold. Each d2g bit is valid for 500 ps, and both edges of ck1g
fall inside the window common to all 24 bits.

Operating conditions
--------------------

====== ======= ======= =================================================
Corner Supply  Temp.   Resistors and capacitors
====== ======= ======= =================================================
tt     0.700 V 25 °C   nominal
ss     0.665 V 105 °C  ×1.2
ff     0.735 V 0 °C    ×0.8
====== ======= ======= =================================================

Blocks
------

Figures from run J, all from transistors, on the slice before the DFE's tap
pairs; the section One-tap DFE gives the slicer's figures with them. The CTLE's
rows and the gm/g loop's come from the ctle bench on commit d4fc789
(``signoff sim signoff/pam4rx.toml ctle --corner tt,ss,ff``). The CPU times
are run R's, the clean-clone CI of commit 95723df on the same netlists.
The CTLE's group-delay spread is the worse of the nominal circuit and the
seeded draw, each from the pad (doc/ctle.rst, Boost and group delay), and its
gain, noise and compression are from the CTLE's input at the rx_term tap, which
carries half the pad's swing. The DAC's rows are of the slicer as shipped,
with its tap pairs and the tap off, at the CTLE's output common mode, from the
offset bench on the same commit (``signoff sim signoff/pam4rx.toml offset --corner
tt,ss,ff``). The step is the span between the trips at the two ends of the
code range over 511 codes, and the full scale is the smaller of the two sides
measured from zero input, the smallest over the 20 seeds.

================================================= ========== ========== ========== =====
Figure                                            tt         ss         ff         Limit
================================================= ========== ========== ========== =====
coupling corner (MHz)                             0.119      0.084      0.182      ≤ 0.2
return loss, 50 MHz to 8 GHz (dB)                 14.3       11.7       15.0       ≥ 10
leak through the open series switch (%)           2.9e−06    0.00014    3.0e−07    ≤ 2
CTLE boost at 8 GHz, top code (dB)                10.23      11.68      8.41       ≥ 8
CTLE boost at 8 GHz, bottom code (dB)             −1.86      −3.63      −1.05      ≤ 0
CTLE codes in rising order                        7          7          7          ≥ 5
CTLE group-delay spread, worst code (ps)          4.24       4.48       3.06       ≤ 5
CTLE DC gain from its input, code 0 (dB)          1.34       0.72       1.59
CTLE power with its bias and loop (mW)            10.14      9.21       13.45
CTLE input noise, code 0, to 8 GHz (µV rms)       2009       2805       1679
CTLE output noise, worst code, to 40 GHz (µV rms) 4229       4543       4158
CTLE compression, 250 mV in, code 0 (%)           51.0       40.7       52.2
CTLE top-code eye, full swing (mV)                42.0       43.3       38.0
gm/g loop gain error, worst of 20 seeds (%)       1.63       1.79       1.34       ≤ 2
gm/g loop phase margin (degrees)                  68.5       85.1       58.0       ≥ 45
gm/g loop settling from power-up (ns)             79.5       69.3       78.7
slicer offset after trim, 20 seeds (mV)           1.38       1.38       1.38       ≤ 8
DAC step, slicer without offsets (mV)             1.32       1.55       1.33
DAC step, largest of 20 seeds (mV)                1.48       1.72       1.50
DAC full scale, smaller side, 20 seeds (mV)       255.5      306.5      257.5
slicer aperture (ps)                              6.4        9.7        5.2
slicer kickback on the bus (mV)                   3.3        2.0        5.3
demux setup margin (ps)                           99.9       89.5       107.6      ≥ 40
demux hold margin (ps)                            134.6      140.6      129.8      ≥ 40
ck1g margin in the common d2g window (ps)         154.1      140.6      149.4      ≥ 80
wrong orders over eight rst releases              0          0          0          0
CPU time of the term bench (s)                    38         20         50
CPU time of the ctle bench (s)                    1,056      801        1,380
CPU time of the offset bench (s)                  831        730        746
CPU time of the clocking bench (s)                1,371      1,147      1,312
================================================= ========== ========== ========== =====

The CTLE's top-code eye is the smallest sub-eye at its output with the full
channel signal, and it is 43.3 mV at ss against 59.3 mV from a quarter of the
swing scaled up. Compression at code 0 is far above the plan's 5 % first-cut
target: the cross-coupled pairs that set each node's Q read their node's whole
swing (doc/failures.rst, CTLE, The gm/g loop). The model's superposed pulse
responses, passed through the CTLE's DC transfer, follow the clocked
transient within 8.43, 13.18 and 4.09 mV at tt, ss and ff, at the model's
codes 4, 5 and 6 (model bench, run Q), which misses the project's 8 mV at tt
and ss (doc/failures.rst, CTLE, The model's superposition at ss).
The settling time runs from a supply ramp of 1 ns with trun released at 20 ns
(ctle bench). The other benches start the CTLE from its operating point with
the loop running, the state that it has settled to, on the trim that the
bench's search finds as training would. The gain and group delay from the pad
of every code are plotted in ``doc/img/ctle_tt.png`` and ``doc/img/ctle_ss.png``,
drawn by ``model.plots ctle`` (as ``make ctle-plots`` does) from the ctle
bench's runs of the nominal circuit on commit d4fc789.

One-tap DFE
-----------

Each slicer has three tap pairs beside its signal and threshold pairs. Pair j
takes decision j of the previous phase (phase 0 takes phase 3's, a cycle
earlier) from that slicer's StrongARM outputs, ahead of its buffers and SR
latch, through an inverter of its own into a tap net. A pair steers its tail to
the side that the threshold pair loads when the previous decision is 1, so the
three pairs move the trip point by h1·a, where a is the previous level. The
tails are stacks of four slvt devices whose gates take vtap from dfe_dac, a
binary current DAC on the bias's OTA tail column that feeds a replica of the
stacks; code 0 holds vtap at vss and turns every tail off. The twelve slicers,
their threshold DACs and their tap nets are one cell, slicer_bank, with its
banks in the order 0, 1, 3, 2 along the bus, so that no hop spans more than
two pitches.

The dfe bench runs slicer_bank with dfe_dac and the bias, the bus from ideal
sources and the clocks through 50 Ω and clk_buf. Each slicer's trip point at
code 63 is found with the previous phase driven to ±300 mV, from two trials by
the latch's differential during regeneration, and the signed weight is the
change of the trip from a = −3 to +3 over 6. The loop test drives the previous
phase 5 mV past its trip and the phase 5 mV short of its own, on the side that
only the tap makes right, and its slack is the next phase's clock pin less the
latest of the three tap nets at 90 % of the supply. The step over the codes
comes from operating points of dfe_dac at all 64 codes and the weight at twelve
of them on slicers with their tap inputs held, scaled to the bank's largest
weight. Figures from transistors, dfe bench on commit 2d0040e.

============================================== ========== ========== ========== =====
Figure                                         tt         ss         ff         Limit
============================================== ========== ========== ========== =====
h1 at code 63, smallest of 12 slicers (mV)     34.80      31.47      41.17      ≥ 20
h1 at code 63, largest of 12 slicers (mV)      35.06      32.11      41.40
largest step between codes (mV)                0.722      0.745      0.879      ≤ 1
h1 at code 0 (mV)                              0.081      0.030      0.060
vtap at code 63 (mV)                           428.3      448.2      437.7
loop slack, worst hop, 5 mV in (ps)            19.17      −3.10      30.55      ≥ 0
loop decisions that only the tap makes right,
wrong of 24                                    0          24         0          0
clock pin to the latest tap net at 90 % (ps)   43.3       65.5       31.9
dfe_dac power at code 63 (µW)                  112.4      106.1      150.2
slicer_bank power at code 63 (µW)              346.9      312.3      400.4
============================================== ========== ========== ========== =====

The tap pairs load the slicer. With them, and with the tap inputs held as the
slice holds them, the slicer's aperture is 11.72, 18.44 and 9.22 ps at tt, ss
and ff against 6.4 ps at tt before, its kickback on the bus 2.72, 1.69 and
4.72 mV, and the worst seed's trimmed offset with the tap off 1.375, 1.625 and
1.375 mV (offset bench in run N, the clean-clone CI of commit 186b76a). The
demux setup margin is 90.35, 78.12 and 99.96 ps at tt, ss and ff against 99.9,
89.5 and 107.6 ps before, with the slicer's clock-to-output delay up to 54.4,
73.9 and 41.2 ps (clocking bench). Both benches ran in the clean-clone CI of
commit 5d694e8.

h1 is a unit of the previous level at the slicer input. The weight of every
slicer on every hop is within 0.7 mV of the others at each corner, and the
hops 1→2 and 3→0, which span two pitches, have the least slack. At ss the tap of
a previous slicer 5 mV from its trip reaches 90 % 3.1 ps after the next clock
pin on the hop 1→2, and the next slicer, 5 mV short of its trip, decides wrong
on every hop; the loop closes at tt and ff (doc/failures.rst, One-tap DFE).
The slicers are trimmed with the tap off and its inputs held at a previous
level, as the slice holds them whenever a slicer decides. With the tap on at
code 63 the trimmed slicers trip up to 12.88, 18.62 and 14.75 mV from h1·a at tt, ss and ff (offset bench
on commit d4fc789), because the tails' common-mode charge multiplies the latch's own
offset. The lane and the model run with h1 at code 0. A reversed tap on the hop 1→2 (fault dfe_tap_polarity)
gives −35.25 mV on that hop at tt.

Lane
----

The lane runs on the codes that rx_logic trains. At each corner the lane bench
runs the model step, as the model bench does, trains rx_logic in Verilator on
the table that the step writes, with the CTLE's own noise in the front-end
model, and then runs the far end (victim PRBS7, aggressors PRBS9 and PRBS11),
the 6 dB channel and the whole of rx_slice in transistors at the trained boost
code, the twelve trained DAC codes and the sampling instant of the trained
phase code. The far end launches 0.5 Vppd into a matched 100 Ω differential
load, 1.0 Vppd open circuit behind 50 Ω a side. A training that ends with a
cause other than NONE stops the bench.
The eye is taken at the instant that the clocks use, around the thresholds in
use, and the model's eye over the same symbols at the same instant gives
``model_agreement``. The captured words also go through rx_logic's own decoder
and PRBS7 checker, replayed in Verilator. The checker needs 64 to 112 symbols
to lock, so it is first given 192 symbols of the sent pattern that lead into
the captured words, as a link that has run for a while would give it, and its
count over the compared symbols must equal the bench's own (the project's row
``lane_replay_agreement``). Figures from the lane bench on commit d4fc789
(``signoff sim signoff/pam4rx.toml lane --corner tt,ss,ff``), with the DFE's
tap pairs in the slicers at h1 = 0, from transistors unless marked. The CPU
times are run R's.

========================================== ========== ========== ========== ===========
Figure                                     tt         ss         ff         Limit
========================================== ========== ========== ========== ===========
PRBS7 symbol errors in 127 compared        0          0          0          0
smallest sub-eye height (mV)               36.30      40.91      29.09      ≥ 35 at ss
smallest sub-eye width (UI)                0.492      0.352      0.492      ≥ 0.3 at ss
height at the waveform's best instant (mV) 38.57      43.49      31.94
threshold placement (% of sub-eye)         2.12       3.91       6.61       ≤ 15
model's eye, same symbols and instant (mV) 35.32      41.22      28.47
model against transistors (%)              2.70       0.78       2.15       ≤ 20
errors that rx_logic's replay counts       0          0          0          the compare's
trained boost code, phase code             4, 0       4, 0       4, 0
trim spread across boost codes (LSB)       5          5          5
training time on the model (µs)            68.57      71.21      69.23
CTLE output common mode (mV)               463.1      397.1      494.8
energy of the analog lane (pJ/b)           0.333      0.301      0.439      ≤ 0.6 at tt
power of the analog lane (mW)              10.66      9.64       14.03
CPU time of the lane bench (s)             1,893      1,533      2,011
========================================== ========== ========== ========== ===========

No code is eligible at any corner, so training applies the widest code, and
STATUS says so. Symbol errors are counted over 127 symbols after 33 of
settling, one PRBS7 period, so a count of zero says nothing about a low error
rate. The sub-eye rows judge ss, where the specification states them. At ff
the smallest sub-eye is 29.09 mV high at code 4, since the divided input
halves the swing at the slicers (doc/failures.rst, CTLE, The gm/g loop). The
eye at the slicer inputs at tt, with the trip points of the twelve trained
slicers, is plotted in ``doc/img/lane_eye_tt.png``, drawn by ``model.plots
eye`` (as ``make eye`` does) from the same lane run at tt.

The stretch row ``lane_8db`` takes the same bench over the 8 dB channel at tt
(bench lane8db), in run J. The model step runs the 6 dB channel alone, so on
the 8 dB channel the lane chooses its boost code, thresholds and sampling
instant from its own transients of the front end, each over the 127 symbols
that it compares, keeping the code whose eye clears the specification's
sub-eye by the widest factor. The row gates nothing, and a count of zero in 127
symbols proves no error rate. signoff runs the bench at tt alone, the one
corner that its row judges.

=================================== ========== ===========
Figure, 8 dB channel                tt         Limit
=================================== ========== ===========
PRBS7 symbol errors in 127 compared 0          0, stretch
smallest sub-eye height (mV)        25.11
smallest sub-eye width (UI)         0.234
energy of the analog lane (pJ/b)    0.326
power of the analog lane (mW)       10.44
boost code chosen                   4
CPU time of the lane8db bench (s)   879
=================================== ========== ===========

No row judges the eye of the 8 dB lane.

Statistical model
-----------------

The model predicts the eye at the slicer inputs from transistor runs of the
slice at one corner. Its inputs are the .ac responses from each far-end source
through the channel ladder, rx_term and the CTLE loaded by the twelve slicers
and their DACs, at every boost code, for the victim and both aggressors, which
give the pulse responses by an inverse FFT; the CTLE's large-signal transfer
and output offset from a DC sweep at each code; its output noise from .noise
at each code, integrated to 40 GHz; the slicers' offsets and DAC steps at the
CTLE's output common mode; the sampling instant from the clock buffer and
slicer delays; and one clocked transient at the code in use, which measures
the slicers' kickback and checks the superposition. Every matched pair of the
CTLE carries a seeded threshold offset (seed 25), so the CTLE's offset moves
with the code as it will in silicon.

The eye is the 1e-12 contour at the common instant of a phase's three slicers,
with the cursors' distribution, peak-summed crosstalk, 0.6 ps rms jitter, the
coupling network's wander beyond the cursors, and Gaussian noise. The
specification's row takes 1.2 mV rms at the input times the DC gain, and the
project's row ``model_inner_eye_circuit`` takes the CTLE's own output noise.
The code in use follows training's rule: the eligible code of largest margin,
where an eligible code stays open 0.15 UI either side of its centre, or the
widest code when none is. Figures from run Q, from the model built on
transistor runs.

================================================ ========== ========== ========== =====
Figure                                           tt         ss         ff         Limit
================================================ ========== ========== ========== =====
boost code in use                                4          5          6
inner eye at 1e-12, 1.2 mV input noise (mV)      0.33       7.15       2.52       ≥ 20
inner eye at 1e-12, the circuit's noise (mV)     −27.9      −23.8      −29.3      ≥ 20
noise at the slicers, 1.2 mV input (mV rms)      0.70       0.66       0.72
noise at the slicers, the circuit's own (mV rms) 3.81       4.22       3.93
width open at 1e-12 (UI)                         0.025      0.075      0.075
common instant after the symbol edge (ps)        175.9      190.0      143.8
peak-summed crosstalk (mV)                       2.71       3.84       1.11
wander beyond the cursors (mV rms)               0.56       0.50       0.61
PRBS7 pattern eye (mV)                           35.3       43.2       30.6
CTLE output common mode (mV)                     463.1      397.1      494.8
slicer kickback at the instants (mV)             0.91       0.41       2.03
superposition against the clocked transient (mV) 8.43       13.18      4.09       ≤ 8
CTLE noise referred to the pad (mV rms)          6.50       7.69       6.54
noise that the divided input adds (mV rms)       5.63       6.66       5.66
largest pair input over its 1 % range            16.8       14.9       20.8
CPU time of the model bench (s), run R           1,348      936        1,322
================================================ ========== ========== ========== =====

The project's row ``model_superposition`` holds the superposition error to
8 mV at every corner; it is missed at tt and ss and listed in
``signoff/pending``. The pairs and their ranges are tabled in doc/ctle.rst,
Input range. Run R, the clean-clone CI of commit 95723df on the same
netlists with nothing else running, gave the same figures and the CPU times.

No code stays open 0.15 UI either side at 1e-12 at any corner, and the inner
eye misses 20 mV at every corner with either noise. The skin-loss channel
leaves a long post-cursor tail, which a linear-phase CTLE cannot take out
inside the group-delay row, and three recorded attempts on this CTLE show the
row out of reach (doc/failures.rst, The model's inner eye on the divided
input). The divided input halves the swing at the slicers while the CTLE's
own noise stays, and the gain scales the whole eye with its noise. The
superposition error against the clocked transient is 8.43, 13.18 and
4.09 mV on the divided input, against 90.1, 27.3 and 53.9 mV before it (run C
of commit 7f9169d). The margin scans in ``doc/img/model_margin_tt.png`` and
``doc/img/model_margin_ss.png`` were drawn by ``model.plots margin`` (as
``make model-plots`` does) from the model bench's runs in run Q.

Logic
-----

rx_logic's ports, registers, training steps and causes are in
``doc/logic.rst``. Training takes the boost codes in turn. At each it
calibrates the twelve trims with the input shorted, waits 2 µs for the
coupling network, finds a start inside each outer sub-eye, locks the PRBS7
checker, searches both edges of every outer threshold and centres it, then
walks the phase code out from the centre on each side until the centred
thresholds see an error, which gives the code's width. A code clean 0.15 UI
either side is eligible. The eligible code of largest margin is applied, or the
widest code when none is eligible, which STATUS says, with the trims that its
own calibration found and its centred thresholds. Verify then counts 4096
symbols. Each step has a cycle time-out and stops with a named cause:
CAL_RANGE, NO_LOCK, NO_EDGE, VERIFY or TIMEOUT. The trained codes hold at the
supply and temperature at which training ran. Codes trained at 0.7 V and
25 °C fail at 0.665 V and 105 °C, so training is repeated from CTRL after the
supply or the temperature moves.

Figures from run J (Verilator, on the model's typical table at tt,
tests/cases/frontend_tt.tab from the model bench of commit 6581100).

=========================================== ==========
Figure                                      Value
=========================================== ==========
training time from start to done (µs)       68.57
codes eligible on the typical table         0
code applied                                4, 22 LSB, 6 steps wide
bench cases, failures                       24, 0
output bits X or Z after reset (Icarus)     0
=========================================== ==========

Every case passes. Each search edge is where a slicer errs on 6 of 192
counted cycles, and the width walk's centre step counts 4096 symbols, as
verify does. An edge at 4 of 128 cycles made the search 14.3 µs longer than an
edge at the first error and placed the trained thresholds within 1.2 mV rms of the model's
noise-free centres (doc/failures.rst, Slice). Before the width walk the margin
alone chose code 5, and the normal and retrain cases made 2 and 1 errors in
their long runs (run D).

Logic layout
------------

rx_logic goes through the kit's stock OpenROAD flow (asap7 platform) by
``flow/flow.sh``, at 1 GHz, synthesised on the slow library and timed and
repaired at the library's slow corner (SS, 0.63 V, 100 °C) and fast corner
(FF, 0.77 V, 0 °C) with a 5 % derate on every cell and net. Once the clock tree
is built, the clock is propagated. The d2g inputs change between 149.4 ps and
359.4 ps after either edge of ck1g at the port, the envelope of the clocking
bench at tt, ss and ff, with ck1g loaded by 3 fF of wire and one logic input,
as in the clocking bench; a lighter load on ck1g moves the window later. The
window is written into ``flow/rx_logic.sdc`` by ``make sdc``. In
an FO4 inverter of the kit's devices (clocking bench), the library's slow
corner is 7.1 % slower and its fast corner 3.0 % faster than the
specification's ss and ff, so the clock paths are derated by 0.95 / 1.071
early and 1.05 / 0.970 late, which keeps the logic's insertion delay from
flattering setup at slow and hold at fast.

The flow bench runs in CI as part of ``signoff run signoff/pam4rx.toml``. The
figures below are from its run in run J on four threads, on the routed layout
with its extracted parasitics, and the flow's CPU time on one thread is from
``signoff sim signoff/pam4rx.toml flow`` on commit 49497bc with
FLOW_THREADS=1 (run L1), with one or two other one-thread flows beside it.

=========================================== ==========
Figure                                      Value
=========================================== ==========
worst setup slack, slow / fast (ps)         16.7 / 97.8
worst hold slack, slow / fast (ps)          53.7 / 14.2
derate measured in the final timing (%)     5.00
violations left by the detailed router      0
standard cells, physical-only cells aside   12742
their area (µm²)                            1833
CPU time of the flow, four threads (s)      3319
CPU time of the flow, one thread, L1 (s)    2349
=========================================== ==========

The slack includes recovery and removal at the reset pins. The flow repairs
towards a setup margin of 40 ps and a hold margin of 15 ps, and the routed
layout of run J keeps 16.7 ps of setup and 14.2 ps of hold slack beyond the
5 % derate, and that of run L1, before the winner's trims were kept, kept 21.8
and 11.6 ps.
The derate is measured on each corner's worst register paths, from their
arrival as the SDC derates it and with the data derates set to 1 and to 2. The
routed layout of run J is plotted in ``doc/img/rx_logic_layout.png`` by
``flow/layout_png.py``.

CPU time of each stage in run L1:

==================== ==========
Stage                CPU s
==================== ==========
synthesis            35
floorplan            18
placement            63
clock tree           75
global route         72
detailed route       2012
finish               52
==================== ==========

The detailed route's passes took 625, 734, 395 and 194 CPU s and left 3,623,
541, 381 and 5 violations, and a fifth pass cleared the last five.

With FLOW_THREADS=4 on the same commit (run L4, with little else running on
the machine) the flow took 845 s of wall time and 2,620 CPU s, 584 s of the
wall time in the detailed route, and gave the same slack, cells, area and
violations as run L1. CI gives the flow up to four of the machine's cores.

The planted fault sdc_derate_dropped drops the 5 % derate from the SDC and runs
in CI on the floorplan bench (``python -m benches.flow --floorplan``), which
stops after the floorplan and measures the derate of its database with the SDC
that placement reads. In run J that bench gives 5.000 % and 11,939 instances
in 81 CPU s on one thread. With the patch applied to a copy, the same bench
gives 0.00 % and floorplan_derate fails, so signoff counts the fault caught (run
J, 101 CPU s for the faulted bench).

Corners
-------

The three corners of the operating conditions are run by every bench in CI.
The crossings that the specification's ranges allow were run once outside
CI by ``make crossed`` on commit 6423c1d, whose CTLE has the gm/g loop and
its output pair at half the copy's share (slow process at 0 °C, fast process
at 105 °C and 0.665 V, and the passives at 0.8 under ss and 1.2 under ff),
and ``doc/crossed_corners.rst`` holds every row of the term, ctle, offset and
clocking benches there, all from transistors. The CTLE misses its
group-delay row at ss at 0 °C (6.15 ps, code 3) and with the passives at 1.2
under ff (5.02 ps, code 3), and its loop's gain error at ss at 0 °C (2.23 %
at the worst of 20 seeds). With the passives at 0.8 under ss the group delay
spreads 4.16 ps, where the CTLE before the loop spread 33.7 ps. Every other
row holds at every crossing.

Doubled wire loads
------------------

No analog block is drawn on this kit, so every bench that simulates the slice
(term, ctle, offset, clocking, model and lane) is run again at tt, ss and ff
with every wire load doubled, in place of a layout. ``make wires`` runs them
outside CI at both loads on one commit and writes ``doc/wire_loads.rst``, which
holds every figure that the benches print. The table below is its part on the
rows, from the netlists of commit 60aaf29, which predate the CTLE's gm/g loop
and divided input; the study has not been run on the present netlists. A margin is the distance from the
limit, positive while the row is met. Every figure comes from transistors,
except the model rows, which are the model's estimates on transistor pulse
responses. At both loads the lane chooses its boost code, thresholds and
sampling instant from its own front-end transients at that load, as it does in
CI, and not from the codes that rx_logic trains on the model.

.. csv-table:: Rows at the estimated and the doubled wire loads (doc/wire_loads.rst)
   :header-rows: 1

   "Row", "Corner", "Limit", "Wire 1", "Margin", "Status", "Wire 2", "Margin", "Status"
   "``lane_prbs_tt``", "tt", "≤ 0 symbols", "0", "0", "met", "0", "0", "met"
   "``lane_prbs``", "tt", "≤ 0 symbols", "0", "0", "met", "0", "0", "met"
   "``lane_symbols``", "tt", "≥ 127 symbols", "127", "0", "met", "127", "0", "met"
   "``lane_eye_height``", "tt", "≥ 35 mV", "58.87", "23.87", "met", "58.86", "23.86", "met"
   "``lane_eye_width``", "tt", "≥ 0.3 UI", "0.3516", "0.0516", "met", "0.3516", "0.0516", "met"
   "``lane_energy``", "tt", "≤ 0.6 pJ/b", "0.2407", "0.3593", "met", "0.2436", "0.3564", "met"
   "``model_agreement``", "tt", "", "", "", "not measured", "", "", "not measured"
   "``lane_prbs_tt``", "ss", "≤ 0 symbols", "0", "0", "met", "0", "0", "met"
   "``lane_prbs``", "ss", "≤ 0 symbols", "0", "0", "met", "0", "0", "met"
   "``lane_symbols``", "ss", "≥ 127 symbols", "127", "0", "met", "127", "0", "met"
   "``lane_eye_height``", "ss", "≥ 35 mV", "40.38", "5.38", "met", "39.66", "4.66", "met"
   "``lane_eye_width``", "ss", "≥ 0.3 UI", "0.25", "−0.05", "missed", "0.25", "−0.05", "missed"
   "``lane_energy``", "ss", "≤ 0.6 pJ/b", "0.2062", "0.3938", "met", "0.2093", "0.3907", "met"
   "``model_agreement``", "ss", "", "", "", "not measured", "", "", "not measured"
   "``lane_prbs_tt``", "ff", "≤ 0 symbols", "0", "0", "met", "0", "0", "met"
   "``lane_prbs``", "ff", "≤ 0 symbols", "0", "0", "met", "0", "0", "met"
   "``lane_symbols``", "ff", "≥ 127 symbols", "127", "0", "met", "127", "0", "met"
   "``lane_eye_height``", "ff", "≥ 35 mV", "57.03", "22.03", "met", "56.63", "21.63", "met"
   "``lane_eye_width``", "ff", "≥ 0.3 UI", "0.6406", "0.3406", "met", "0.6328", "0.3328", "met"
   "``lane_energy``", "ff", "≤ 0.6 pJ/b", "0.3212", "0.2788", "met", "0.3237", "0.2763", "met"
   "``model_agreement``", "ff", "", "", "", "not measured", "", "", "not measured"
   "``clock_order``", "tt", "≤ 0 releases", "0", "0", "met", "0", "0", "met"
   "``demux_setup``", "tt", "≥ 40 ps", "99.91", "59.91", "met", "93.75", "53.75", "met"
   "``demux_hold``", "tt", "≥ 40 ps", "134.6", "94.6", "met", "138.7", "98.7", "met"
   "``ck1g_margin``", "tt", "≥ 80 ps", "154.1", "74.1", "met", "144.4", "64.4", "met"
   "``clock_order``", "ss", "≤ 0 releases", "0", "0", "met", "0", "0", "met"
   "``demux_setup``", "ss", "≥ 40 ps", "89.49", "49.49", "met", "78.03", "38.03", "met"
   "``demux_hold``", "ss", "≥ 40 ps", "140.6", "100.6", "met", "148.8", "108.8", "met"
   "``ck1g_margin``", "ss", "≥ 80 ps", "140.6", "60.6", "met", "123.8", "43.8", "met"
   "``clock_order``", "ff", "≤ 0 releases", "0", "0", "met", "0", "0", "met"
   "``demux_setup``", "ff", "≥ 40 ps", "107.6", "67.6", "met", "102.5", "62.5", "met"
   "``demux_hold``", "ff", "≥ 40 ps", "129.8", "89.8", "met", "132.9", "92.9", "met"
   "``ck1g_margin``", "ff", "≥ 80 ps", "149.4", "69.4", "met", "154.7", "74.7", "met"
   "``model_inner_eye``", "tt", "≥ 20 mV", "15.38", "−4.62", "missed", "11.95", "−8.049", "missed"
   "``model_inner_eye_circuit``", "tt", "≥ 20 mV", "−7.305", "−27.31", "missed", "−5.437", "−25.44", "missed"
   "``model_inner_eye``", "ss", "≥ 20 mV", "−0.8284", "−20.83", "missed", "0.2996", "−19.7", "missed"
   "``model_inner_eye_circuit``", "ss", "≥ 20 mV", "−18.26", "−38.26", "missed", "−16.11", "−36.11", "missed"
   "``model_inner_eye``", "ff", "≥ 20 mV", "19.31", "−0.689", "missed", "20.1", "0.0993", "met"
   "``model_inner_eye_circuit``", "ff", "≥ 20 mV", "−7.274", "−27.27", "missed", "−6.797", "−26.8", "missed"
   "``slicer_offset``", "tt", "≤ 8 mV", "1.375", "6.625", "met", "1.125", "6.875", "met"
   "``slicer_offset_seeds``", "tt", "≥ 20 seeds", "20", "0", "met", "20", "0", "met"
   "``slicer_offset``", "ss", "≤ 8 mV", "1.125", "6.875", "met", "1.125", "6.875", "met"
   "``slicer_offset_seeds``", "ss", "≥ 20 seeds", "20", "0", "met", "20", "0", "met"
   "``slicer_offset``", "ff", "≤ 8 mV", "1.375", "6.625", "met", "1.375", "6.625", "met"
   "``slicer_offset_seeds``", "ff", "≥ 20 seeds", "20", "0", "met", "20", "0", "met"
   "``ctle_boost_top``", "tt", "≥ 8 dB", "11.15", "3.148", "met", "11.13", "3.134", "met"
   "``ctle_boost_bottom``", "tt", "≤ 0 dB", "−0.8944", "0.8944", "met", "−0.9673", "0.9673", "met"
   "``ctle_boost_codes``", "tt", "≥ 5 codes", "7", "2", "met", "7", "2", "met"
   "``ctle_gd_spread``", "tt", "≤ 5 ps", "1.964", "3.036", "met", "1.943", "3.057", "met"
   "``ctle_boost_top``", "ss", "≥ 8 dB", "12.55", "4.552", "met", "12.48", "4.477", "met"
   "``ctle_boost_bottom``", "ss", "≤ 0 dB", "−3.236", "3.236", "met", "−3.395", "3.395", "met"
   "``ctle_boost_codes``", "ss", "≥ 5 codes", "7", "2", "met", "7", "2", "met"
   "``ctle_gd_spread``", "ss", "≤ 5 ps", "3.79", "1.21", "met", "3.981", "1.019", "met"
   "``ctle_boost_top``", "ff", "≥ 8 dB", "9.348", "1.348", "met", "9.356", "1.356", "met"
   "``ctle_boost_bottom``", "ff", "≤ 0 dB", "−0.2915", "0.2915", "met", "−0.3225", "0.3225", "met"
   "``ctle_boost_codes``", "ff", "≥ 5 codes", "7", "2", "met", "7", "2", "met"
   "``ctle_gd_spread``", "ff", "≤ 5 ps", "1.86", "3.14", "met", "1.866", "3.134", "met"
   "``term_corner``", "tt", "≤ 0.2 MHz", "0.1203", "0.07972", "met", "0.1202", "0.07979", "met"
   "``term_return_loss``", "tt", "≥ 10 dB", "13.8", "3.802", "met", "13.79", "3.789", "met"
   "``term_leak``", "tt", "≤ 2 %", "6.472e−06", "2", "met", "6.459e−06", "2", "met"
   "``term_corner``", "ss", "≤ 0.2 MHz", "0.08446", "0.1155", "met", "0.08441", "0.1156", "met"
   "``term_return_loss``", "ss", "≥ 10 dB", "11.33", "1.333", "met", "11.32", "1.322", "met"
   "``term_leak``", "ss", "≤ 2 %", "0.0003191", "2", "met", "0.000318", "2", "met"
   "``term_corner``", "ff", "≤ 0.2 MHz", "0.1855", "0.01452", "met", "0.1854", "0.01462", "met"
   "``term_return_loss``", "ff", "≥ 10 dB", "14.49", "4.494", "met", "14.49", "4.486", "met"
   "``term_leak``", "ff", "≤ 2 %", "6.517e−07", "2", "met", "6.51e−07", "2", "met"

Every row that is met with the estimated loads is met with them doubled, and no
row fails only at the doubled loads. The margins that moved most are the
clocking rows at ss. ``ck1g_margin`` falls from 140.6 to 123.8 ps and
``demux_setup`` from 89.5 to 78.0 ps, because the slicers' and demux bits'
outputs slow with their loads (slicer clock to output at most 62 and 78 ps,
demux 47 and 72 ps) and clk_buf's edge grows from 13.5 to 18.7 ps. The model's
inner eye at tt falls from 15.4 to 12.0 mV at code 6, whose eye is sharply
peaked in the CTLE's bandwidth (14.4 and 14.0 GHz at code 0). The lane hardly
moves. Its smallest sub-eye at ss loses 0.7 mV, and its energy at tt rises by
1.2 %.

The first run of the study, on the netlists of commit ba0b88f, found the reset
chain out of order at ss with doubled loads. The clocking bench put all eight
releases of rst out of order, and the lane made 20 errors in 127 symbols, all
on phase 3. rst_sync was mended (doc/failures.rst, Clocking), and the table
above is of the mended netlists.

Not yet met
-----------

``signoff/pending`` lists every row that is not met or not built, with its
reason: the model's inner eye with either noise, the slicer's offset and the
tap's own offset with the DFE's tap on at full scale, the DFE's loop at ss,
the model's superposition at tt and ss,
h1's training with the model and the lane that carry it, the CTLE at the
crossings, the CTLE's compression, CI's wall time on 8 cores, training's failed
verify on a few noise seeds, a series switch's closing, and a power-up sequence
that releases reset after the gm/g loop settles. The flow rows and the flow's planted fault run in
CI.
