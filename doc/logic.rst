rx_logic
========

rx_logic is the slice's SystemVerilog logic on ck1g at 1 GHz. It captures the
24 d2g bits on both edges of ck1g, decodes the 16 thermometer-coded symbols of
each cycle through Gray to 32 bits, checks them against PRBS7, and trains the
slice: the trim of the CTLE's gm/g loop, offset trims, boost code and outer
thresholds. Software reaches it
through APB registers on the same clock. rst_n is asserted asynchronously and
released on ck1g through two flip-flops. The flip-flops that drive the outputs
are cleared at once, and every other register with a reset value is reset on
ck1g while the synchronised reset is low, which it stays for at least two edges
after rst_n rises. The kit's only flip-flop with a reset also has a set pin,
which the flow ties high with a cell of its own, so rx_logic keeps it for the
outputs alone.

Ports
-----

============== ========= =====================================================================
Port           Direction Function
============== ========= =====================================================================
ck1g           in        1 GHz clock from the slice
rst_n          in        active low, asynchronous assertion, released on ck1g
d2g[23:0]      in        slicer decisions from the demux, bit S = d2g[S]
data[31:0]     out       16 symbols a cycle, the earliest in data[31:30], MSB first
symbol_errors  out       error flag of each symbol of data, the earliest in bit 15
lock           out       PRBS7 checker locked
psel .. pwdata in        APB, 8-bit byte address
prdata         out       APB read data
pready         out       always high
pslverr        out       high in the access phase of an unmapped or misaligned address
boost[2:0]     out       CTLE boost code
cal            out       high to open the series switches and short the CTLE input
codes[107:0]   out       slicer S's 9-bit two's complement DAC code in codes[9S+8:9S]
phase[4:0]     out       signed phase code for the bench's clock sources, −8 to +8, UI/40 a step
tune_run       out       high to let the CTLE's gm/g loop run, low to hold its cross-coupled
                         bias at its low end
tune_cal       out       high to hold the loop's integrator, zero the replica's and the
                         reference's DC inputs and make tune_cmp valid
tune_trim[8:0] out       two's complement trim of the loop's reference, the code of a copy of
                         the slicers' 9-bit threshold DAC, 0 for no trim
tune_cmp       in        the loop's comparator, an asynchronous level, high while tune_trim is
                         below its null point, valid while tune_cal is high, with tune_run high
                         or low, 32 cycles after a change of tune_trim
============== ========= =====================================================================

The falling edge of ck1g captures the earlier eight symbols and the following
rising edge the later eight. Symbol k of a cycle (0 to 15) comes from the word
of the falling edge when k < 8, and within that word from bits 12·((k mod
8) div 4) + 3·(k mod 4) + j, where j is 0, 1 and 2 for the low, middle and high
threshold. The Gray MSB is the middle slicer and the LSB is the low slicer
exclusive-or the high one, which gives 00, 01, 11, 10 for −3, −1, +1, +3.

Every d2g bit goes straight into a capture flip-flop, 24 on the falling edge and
24 on the rising edge, so the flow can time d2g against both edges of ck1g with
no logic in between. The capture flip-flops have no reset, because the falling
edge would have only half a period to meet a release from the synchroniser.

Every slice control leaves from a flip-flop. boost, cal, phase, tune_run,
tune_cal and tune_trim are registered once more at the port, and each code is
registered after its sum, so the slice sees a change of the sequencer's code,
trims, thresholds or loop controls one cycle after the sequencer makes it. They
change only at the steps of training, each followed by a settling time of at
least 16 cycles before anything is counted. tune_cmp is asynchronous and is read
through two flip-flops, which have no reset.

Registers
---------

================ ======= ====== ========= ==========================================================
Register         Address Access Reset     Fields
================ ======= ====== ========= ==========================================================
CTRL             0x00    W      0         bit 0 starts training, bit 1 clears ERRCNT and SYMCNT
STATUS           0x04    R      0         0 busy, 1 done, 2 fail, 3 lock, 4 none eligible, 10:8 cause,
                                          15:12 step (where training is, or where it stopped)
BOOST            0x08    R/W    0         2:0 boost code, written only while not training
TIMEOUT          0x0C    R/W    4096      15:0 cycles that a step may take, and the lock wait
PHASE            0x10    R/W    0         4:0 signed phase code, saturated to −8 and +8 when written
ERRCNT           0x14    R      0         23:0 symbol errors while locked, in verify and after done
SYMCNT           0x18    R      0         31:0 symbols counted with ERRCNT
TRAIN_CYCLES     0x1C    R      0         19:0 ck1g cycles of the last training
MARGIN[0..7]     0x20    R      0         8:0 margin of code n in LSB, 16 eligible, 17 locked,
                                          28:24 width of code n in phase steps
THR[0..11]       0x40    R/W    0         8:0 trim of slicer S from the last calibration (read only),
                                          19:10 threshold (10-bit signed), 28:20 effective code (read only)
TUNE             0x70    R/W    0         8:0 loop trim (two's complement), written only while not
                                          training; 12 tune_run, 13 tune_cal, 14 tune_cmp after its
                                          synchroniser (all three read only)
================ ======= ====== ========= ==========================================================

A transfer is taken at the end of its setup phase, where address, direction and
write data are already valid. A write takes effect there, and the read data are
registered there and driven through the access phase, with PREADY high and no
wait state. A read therefore returns the state of the cycle before its access
phase, and a read straight after a write sees the write, including the effective
codes that follow from a THR write. A write to BOOST, PHASE or TUNE is held for a
cycle and takes effect at the end of the access phase, which keeps the bus's
decode off the sequencer's own paths, and a read straight after still sees it.
tune_trim follows a TUNE write two cycles after the transfer is taken, because of
its flip-flop at the port. ERRCNT and SYMCNT take each cycle's
symbols a cycle after they are checked, so they always agree with each other.

Any other address, or one whose two low bits are not zero, returns PSLVERR and
changes nothing. Writes to read-only registers and fields are ignored. The
effective code is the trim plus the threshold, saturated to −256 and +255, and
is what drives the slicer's DAC. Only the trims of the last calibration are
kept, which after training are those of the applied code, and a BOOST write
leaves them as they are.

Training
--------

Training starts from CTRL at any time outside training, with or without a
reset before it, and needs PRBS7 from the far end. The trained codes hold at the supply
and temperature at which training ran. Codes trained at 0.7 V and 25 °C fail at
0.665 V and 105 °C, so training is repeated from CTRL after the supply or the
temperature moves. Each step is bounded by
TIMEOUT, which must stay above the 3758 cycles of the tune step. A TIMEOUT
written during training can take a cycle longer to apply. A window takes one
cycle more than its settling and counting cycles. The steps from calibrate to
width run for each boost code in turn, from code 0 to code 7, so that every code
is calibrated just before its eye search. Apply then sets the chosen code with
the trims that its own calibration found, kept beside its centred thresholds,
and relocks. Host writes to BOOST, PHASE and TUNE that are taken while training
is busy are dropped.

============== ==================================================================== ==============
Step           Action                                                               Cycles
============== ==================================================================== ==============
tune           tune_run low and 256 cycles, then four passes of tune_cal high,      3758
               32 cycles, 9 trim bits of 32 settling and 32 counting cycles,
               tune_cal low and 256 cycles, with tune_run high from the end of the
               first pass and one cycle for the mean before the last wait
calibrate      cal high, thresholds at 0; all twelve trims by successive                873 a code
               approximation at once, 9 bits of 32 settling and 64 counting cycles
settle         cal low; wait for the coupling network                               2001 a code
level          a start inside each outer sub-eye, found by counting (below)         1302 a code
lock           PRBS7 checker restarted; locks after 64 error-free symbols           21 to 24 a code
search         each outer threshold out to its upper error edge, then its lower     3344 a code
               one, 8 steps each way of 16 settling and 192 counting cycles
centre         each outer threshold set midway between its edges                    5 a code
width          phase code 0 over 4096 symbols, then +1 up to +8 and −1 down to −8,  274 to 1570
               1024 symbols a step, each side to its first error; the clean steps   a code
               are the code's width, and a code clean to +6 and −6 (0.15 UI) is
               eligible
apply          the eligible code of largest margin, or, when none is eligible, the  2875
               widest code and among those the largest margin, the lower on a
               tie; calibrate and settle at that code, then its thresholds
relock, verify checker restarted, then 4096 symbols that must be error-free         294
============== ==================================================================== ==============

The tune step comes first because the CTLE gives no usable output until its
gm/g loop runs. It drives tune_run low, which holds the loop's cross-coupled
bias at its low end, and waits 256 cycles. A retraining therefore also starts
from the low end. The first pass runs with the bias still held there, so that a
replica whose offset exceeds its input cannot drive the loop to its rail before
it has a trim. The comparator is valid in both states of tune_run. At the end of
the first pass tune_cal falls and tune_run rises on the same edge, and tune_run
then stays high until the next training or a reset. The second to fourth passes
hold the loop with tune_cal where the previous run left it, and the trim
converges over the passes. The CTLE's bias stays frozen while tune_cal holds the
loop.

Each pass searches the trim as calibration searches the slicer trims, by
successive approximation in offset binary on the two's complement code, from
the MSB down and starting from cleared bits. A bit on trial is kept when the
synchronised tune_cmp is high on more than 16 of its 32 counted cycles. The
cleared code is already the MSB's trial, so the 32-cycle wait that opens a pass
also settles the comparator for it. The synchroniser delays the comparator by
two cycles, so the first two samples can come from before it is valid, and the
majority outvotes them. A pass ends on the largest trim below the null point.

A replica with a large offset can alternate between two codes from pass to
pass, with the loop's fixed point between them. The trim applied is therefore
the mean of the codes of the third and fourth passes, rounded up, which is
(code3 + code4 + 1) >>> 1 on the signed codes. A register keeps the third
pass's code, and one adder forms the mean in a cycle of its own after the fourth
pass ends. The loop runs on the fourth pass's code for that one cycle, and the
256-cycle wait follows the mean. An applied trim within two codes of either end
(253 to 255, or −254 to −256) means that the null lies at or near the end of the
range, where the trim no longer holds the loop's gain, and stops training with
TUNE_RANGE.
STATUS gives the step as 14, and the whole step is bounded by TIMEOUT.

One working set of trims is kept (108 flip-flops), so each code is searched
with the trims of its own calibration, and a second set of 108 flip-flops holds
the trims of the best code so far beside its thresholds. A second calibration
of the applied code would close the series switches once more and could move a
trim by a step of noise after its thresholds were centred (doc/design_review.rst,
Review of one set of trims).
The level step ends with 6 cycles in which the eye
openings, their largest and smallest, and the headroom check are registered in
turn, and the centre step takes 5 cycles for the smallest opening in the same
way. Both waits hold the reach registers still, and together they add 72
cycles to a training of eight codes. A code's margin is its smallest outer
sub-eye, the distance between the two edges in LSB, at phase code 0.

An edge is where a slicer errs on 6 of the 192 counted cycles of a search
step. That is 768 of its decisions, or six periods of PRBS7 at each slicer,
so every step sees every pattern of the victim, and the edge rests on six
errors in place of the first one, whose place moves with the front end's
noise. Each outer slicer keeps a 3-bit count of its error cycles, which
saturates at 6. A step of 16 counted cycles with the first error as the edge,
as training first had, saw only half of the patterns at each slicer, and its
edges moved by several LSB from one noise draw to the next.

A code's width is the number of phase steps around phase code 0 over which its
centred thresholds see no error in 1024 symbols a step. The width step first
counts at phase code 0 itself over 4096 symbols, as many as verify counts, and a
code that errs there has a width of zero. Without it a code whose centre errs
now and then could be the widest by a step of noise and then fail verify.
It then steps later to the first error or to +8, and earlier to the first
error or to −8, so a width lies between 0 and 16 steps (0.4 UI). A code is
eligible when both sides reach 6 steps. When no code is eligible the widest is
applied, because a margin at one instant is vertical only and an over-equalised
code is tall and narrow. The ranking takes one cycle after the walk, so that
its compares start from registers.

The outer thresholds need a start inside their sub-eyes before the checker can
lock, and the sub-eyes move with the boost code and the corner. Each outer level
carries a quarter of the symbols, so the share of decisions beyond a threshold
falls from a half to a quarter across the inner level, stays at a quarter
through the sub-eye, and falls to zero across the outer level. The level step
finds, at each code, the threshold where that share is 7/32 (an eighth of the
way into the outer level from the sub-eye) and where it is 9/32 (an eighth of
the way into the inner level), each by 8 steps of successive approximation over
256 decisions, and starts the search midway between them. It needs no register
and no knowledge of the signal's size, and it works on a closed eye too, where
the search then finds no opening.

The start is taken from the levels' inner tails and not from their medians
because PRBS7 patterns can stretch one level much further towards the sub-eye
than the other. On the model's typical table the medians' midpoint sits up to
31 % of the sub-eye's height off its centre (code 5), and on a table with such
a level at every code it falls outside every sub-eye, so that no code locks and
training ends with NO_LOCK at apply. The inner tails put the start within 15 %
of the centre on the model's tables at tt, ss and ff.

A DAC that clamps before its end codes cannot place a threshold beyond its
clamp. The search keeps trials up to the end code, so an edge beyond the clamp
shows as NO_EDGE rather than as a false edge.

A code whose checker does not lock within TIMEOUT gets a margin of zero and is
passed over. Training fails with one of these causes:

===== ========== =====================================================================================
Cause Name       Condition
===== ========== =====================================================================================
1     CAL_RANGE  a trim at either end of its range after calibration, or a trim that leaves less
                 headroom to full scale than the largest outer start at that code
2     NO_LOCK    no code locked, or the applied code did not lock again before verify
3     NO_EDGE    an edge search kept a trial whose effective code was at the DAC's end in that direction
4     VERIFY     any symbol error in the 4096 symbols of verify
5     TIMEOUT    a step other than a lock wait ran past TIMEOUT
6     TUNE_RANGE the loop's trim within two codes of either end after the tune step
===== ========== =====================================================================================

The checker seeds itself from the last seven received bits of each cycle until
four consecutive cycles are error-free, and then runs free. It never locks on
the all-zero seed, which the register would otherwise keep forever, because a
stuck slicer output would match it.

Front-end model
---------------

The logic bench closes the loops around tb/frontend.sv, which reads one
corner's front-end table (the format that the model writes) and gives every
slicer's decision for every symbol: the victim's PRBS7, the aggressors' PRBS9
and PRBS11 with their own cursors, the CTLE's large-signal transfer and offset
at the code in use, the phase code's row of cursors, one seeded Gaussian draw a
symbol shared by the three slicers of that symbol, and each slicer's offset, DAC
step and clamped range. With cal high the sample is the CTLE's offset and its
own noise. Decisions reach d2g two half periods after the codes that made them.
While tune_run is low or tune_cal is high every slicer decides 0, because a
CTLE whose bias is not tuned gives no usable output, and a sequencer that
calibrates or locks before its tune step ends fails.

The table's global tune_null is the point, in two's complement code units of
the 9-bit trim, at which the loop's comparator changes state. It is a real
number (−37.4, for example). The model drives tune_cmp high while tune_cal is
high, with tune_run high or low, and the signed tune_trim is below the null, and
low otherwise. It keeps its old state until its inputs (tune_run, tune_cal and
tune_trim) have been still for 32 cycles, so a sequencer that reads it sooner
takes the previous trial's answer.

The plusarg +tune_swing (in codes) makes the null alternate as a replica with a
large offset does. The model counts a pass at each rise of tune_cal and moves
the null up by the swing on odd passes and down by it on even ones.

A table that is missing, short, out of order, of another shape or holds a
non-finite value, tune_null included, ends the simulation with a named error
(TABLE_MISSING, TABLE_SHORT, TABLE_ORDER, TABLE_SHAPE, TABLE_VALUE). A table
without tune_null ends with TABLE_ORDER, and one of format 1 with TABLE_SHAPE.

Training runs on the model's typical table, tests/cases/frontend_tt.tab, which
``make tables`` writes from the model bench at tt. The cases that need a
particular front end use tables that tests/cases/logic/generate.py derives from
a synthetic base with eligible codes (a main cursor of 30 to 34 mV a level,
about 1 mV of peak-summed crosstalk, slicer offsets of a few mV, 1.4 mV steps,
±300 mV full scale, 1.2 to 1.8 mV of noise, 5 % compression at 250 mV, a
tune_null of −37.4). Each derived case can be made from any base.
PAM4RX_FRONTEND_TABLE, or the bench's --table option, names another typical
table for the normal and retrain cases, and the bench then says so in its log.

Logic bench
-----------

``signoff sim signoff/pam4rx.toml logic`` runs each case as its own Verilator
simulation and the reset test in Icarus. A case that cannot run counts as a
failure and the bench exits non-zero.

================ =====================================================================================
Case             Passes when
================ =====================================================================================
registers        every register reads its reset value (TUNE 0, with the loop stopped), writable
                 fields read back and drive their outputs, read-only ones ignore writes, and
                 every unmapped address (word 29 on) gives PSLVERR
normal           on the model's typical table, the tune step makes four passes with tune_run low
                 through the first, rising as its tune_cal falls and high through the others, and
                 leaves tune_trim within one code of the rounded null before cal first rises,
                 training is done and verified, the applied code is the eligible one of largest
                 margin (or the widest when none is eligible, which STATUS then says), no eligible
                 code is narrower than 12 steps, the loop runs unheld afterwards,
                 and the data match the symbols sent over 102,400 symbols, in the bench's own
                 compare and in ERRCNT
retrain          on the same table, training again without a reset straight after done, after a
                 failure with inverted data (NO_LOCK at apply, as no code locks), and once more
                 with good data, each good training applying its code by the rule above and tuning
                 with tune_run as in the normal case, and every training tuning the loop to the
                 same trim
busy_writes      after one training on that table, six more with BOOST, PHASE and TUNE written back
                 to back throughout, one register a transfer and each started a cycle later than the
                 last, end done with the first training's boost code, phase code and loop trim
cal_range        a slicer offset beyond the DAC's range stops calibration with CAL_RANGE
cal_headroom     a trim near 200 codes under a large signal stops the level step with CAL_RANGE
no_lock          inverted data ends with NO_LOCK
no_edge          a DAC whose range ends inside the upper sub-eye ends the search with NO_EDGE
timeout          a TIMEOUT of 100 cycles, written once STATUS reports calibrate, stops calibration
                 with TIMEOUT
tune_timeout     a TIMEOUT of 100 cycles from the start stops the tune step with TIMEOUT
tune_range       a tune_null of 300 stops the tune step with TUNE_RANGE after four passes and the trim
                 at 255, and cal never rises
tune_alternating on the base table with a swing of 4.5 codes (nulls of −32.9 on the first and third
                 passes and −41.9 on the second and fourth), each pass ends on the largest trim
                 below its null (−33 and −42), the trim applied is the mean of the last two codes
                 rounded up (−37), and training is done
narrow           the tallest code, whose eye closes 0.15 UI off centre, is not eligible and not applied,
                 and an eligible code is
none_eligible    with every code narrow, the widest code, and among the widest the one of largest
                 margin, is applied and STATUS says none was eligible
fallback_*       with no code eligible, a code taller by a quarter whose eye closes 0.1 UI off
                 centre and a shorter one that closes 0.15 UI off centre, the shorter and wider
                 one is applied, with the tall code below the wide one (tall_first) and above it
                 (wide_first)
skewed           with post-cursors whose patterns stretch each outer level's inner tail three times
                 further than the inner level's, every code still locks and has a margin
table_*          a missing, short, out-of-order or non-finite table, or one whose tune_null is
                 missing or not finite, ends with its named error
reset (Icarus)   no output bit is X or Z from the asynchronous assertion of rst_n to after its release,
                 and the sampled vector is checked at start to hold all 211 output bits
================ =====================================================================================

The figures below come from rx_logic in Verilator, trained in the normal case
on the model's typical table, and from the reset test in Icarus. They were
given by ``signoff sim signoff/pam4rx.toml logic`` on commit 190ca0b, with
PAM4RX_FRONTEND_TABLE naming a copy of tests/cases/frontend_tt.tab to which a
tune_null of −37.4 was added, because the kept table is still in format 1,
without the loop's null. No code of that table is eligible, so
training applies the code of largest margin and STATUS reports that none was
eligible.

========================================== ============
Figure                                     Value
========================================== ============
cases run, failures                        21, 0
training time, reset release to done       29.24 µs
TRAIN_CYCLES of the normal case            29,182
loop trim, for a null of −37.4             −38
loop trim of the tune_alternating case     −37
eligible codes                             0
code applied, its margin                   6, 50 LSB
unknown output bits after reset (Icarus)   0
CPU time of the bench, on a shared machine 6.2 s
========================================== ============

With the width walk, ``signoff sim`` of the logic bench on commit dc82e49 ran
23 cases with 1 failure on the kept typical table (tests/cases/frontend_tt.tab
of commit eab60a0). Training took 29.77 µs (29,734 cycles), found no code
eligible and applied code 4 with 21 LSB of margin and 3 phase steps of width.
The normal case then made 1 error in its long run of 102,400 symbols, from the
CTLE's own noise that the table carries, and the retrain case passed.

The tune step takes 3758 cycles ahead of calibration, one more than in commit
529569c for the mean, which moves the model's noise draws against every later
window by a cycle. Against that commit on the same table and seed, the trims
move by at most one code, the thresholds by at most one and the margins by up to
3 LSB, and the same code is applied. The training time rises by 1 ns, which the
figure above does not resolve.

With the search's edge at the fourth error cycle in 128 (commit 9d004a0),
``signoff sim signoff/pam4rx.toml logic`` on the kept typical table passes all
23 cases with 0 unknown output bits, and training takes 44.48 µs and applies
code 4, with no code eligible. Trained with the front-end model's seeds 1 to 4,
each outer slicer's code on that table varies by at most two codes, where the
first error in 16 counted cycles moved it by up to seven.

With one set of trims, the edge at the sixth error cycle in 192, the width
walk's centre step over 4096 symbols and the winner's own trims kept beside its
thresholds, the logic bench in run J (commit 02566e1) passes all 24 cases with
0 unknown output bits. Training takes 68.57 µs on the kept typical table,
against 44.48 µs with eight sets of trims, because every code is calibrated and
settled before its own search and the searches count longer. That is inside
the 100 µs of the specification's stretch row. It applies code 4 with no code
eligible. Over seeds 1 to 200 of the typical table, 3 trainings end in VERIFY
at code 3 (seeds 121, 175 and 177, the train case of the Verilator bench on
that commit), and the rest pass (doc/failures.rst, Logic).

The training trace of the normal case is plotted in ``doc/img/training_tt.png``,
drawn by ``model.plots training`` (as ``make training-plot`` does) from the
logic bench's run in run J, the clean-clone CI of commit 02566e1.

Size
----

rx_logic holds 2700 flip-flops after synthesis in the kit's OpenROAD flow on
commit 190ca0b, of which 864 are the trims of the eight codes and 680 the
pipeline of the eye extremes and threshold proposals, 14,352 cells in all with
RVT cells. The tune step accounts for 24 of the flip-flops (the trim, the third
pass's code, tune_run, tune_cal, the pass count and the synchroniser) and one
11-bit adder for the mean. The total cell count does not measure a change this
small, because ABC restructures and buffers the whole design. It was 14,314 on
commit 529569c without the mean, 15,071 on commit 9a74b36 with the 7-bit trim
and two passes, and 14,848 before the tune step.

With one set of trims and the asynchronous reset kept for the output flip-flops
alone, rx_logic holds 1,918 flip-flops after the flow's synthesis, 211 of them
with a reset, and 11,273 cells before the floorplan removes ABC's 916 buffers.
The routed block has 12,136 cells and 1,736 µm², against 17,065 cells and
2,374 µm² before (signoff sim of the flow bench on this change over commit e04f242,
on one thread). With the longer search and width windows of commit 9742691 and
the repair setting of commit 49497bc, the routed block has 12,522 cells and
1,786 µm², and the floorplan's database holds 11,639 instances, tap cells
included (run L1 and the floorplan bench, pam4rx datasheet, Logic layout).

The flow maps every adder, incrementer and magnitude compare to a ripple chain
of half and full adders. The logic therefore keeps each chain in a cycle of its
own. The step, training and symbol counters step their upper half on a
registered flag that says the lower half is full, the error count's top byte
steps on such a flag for its middle byte, and both counts saturate on a
registered compare. The effective code's sum
selects its upper half on the lower half's carry. The time-out is found as an
equality with TIMEOUT or a registered compare of the cycle before. The errors of
a cycle are counted in one cycle and added in the next.

Setup slack at the slow corner after floorplan and its repair, before placement,
from the flow on commit 9afeb6f with the VT of the flow's configuration (RVT) and
with LVT given on the command line:

================================== =============== ===============
Path group                         RVT             LVT
================================== =============== ===============
worst of all endpoints             +61 ps          +33 ps
ERRCNT accumulation                +61 ps          over +200 ps
reset recovery (set pins)          +70 ps          +33 ps
d2g capture, both edges            +97 ps          +103 ps
SYMCNT                             +122 ps         over +200 ps
every other group                  +138 ps or more over +200 ps
================================== =============== ===============

The reset recovery is that of one inverter driving the reset of every flip-flop,
which placement buffers, and the d2g capture has no logic between port and
flip-flop, so its slack is set by the input delays in the SDC.

