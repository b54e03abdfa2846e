Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the specification and the plan. Each finding below was shown
with a failing case worked in numbers from the plan, by hand and not simulated. The plan carries every fix, and no
requirement was eased. The last column names the row, bench or run that covers
the finding, or says why it is still open. Run B is ``.ci/run`` on a clean
clone of commit b7c7ede, whose figures all come from transistors.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The AC coupling (500 fF with 64 kΩ, corner 4.8 MHz at tt and 7.4 MHz
       at ff) lies in the CTLE bench's path. Its group delay alone spreads by
       3.0 ps at tt and 4.7 ps at ff from 0.5 to 8 GHz, against 5 ps.
     - high
     - Coupling bias resistor raised, corner at most 0.8 MHz at ff; carried as
       a line of the group-delay budget. The resistor has since been raised
       again (second review, case 2).
     - ``ctle_gd_spread`` at every corner with rx_term in the path, at most
       3.74 ps (ss) in run B; ``term_corner``, 0.185 MHz at ff
   * - 2
     - Every pole and zero scales with gm/C, which moves by up to 1.56 at ff.
       A top code of 10 dB at tt leaves 5.8 dB at ff, against 8 dB.
     - high
     - Eight codes from 0 to 14 dB at tt in steps of about 2 dB, so the top
       code keeps 8 dB when every time constant shrinks by 1.64.
     - ``ctle_boost_top`` and ``ctle_boost_codes`` at every corner; the top
       code gives 9.50 dB at ff in run B
   * - 3
     - With all twelve demux bits on one 2 GHz clock, four phases staggered by
       62.5 ps leave 62.5 ps for setup, hold and a clock-to-Q spread of 17 to
       30 ps, so one phase lands in the wrong cycle at some corner.
     - high
     - One divider a phase, each phase's demux bits on its own ck2g_p, and a
       common d2g window of about 245 ps for ck1g.
     - ``demux_setup``, ``demux_hold`` and ``ck1g_margin`` on the clocking
       bench; ``lane_prbs``
   * - 4
     - The operating point charges the coupling capacitors to the first
       symbol, which then decays over 21 to 48 ns, far longer than the run.
     - high
     - Every far-end source holds 0 V differential, the stream's mean, for the
       operating point and until its first symbol edge.
     - ``lane_prbs_tt`` and ``lane_prbs``, 0 errors at every corner in run B;
       the CTLE input's differential level before the first symbol
       (``lane.input_dc_mv``) is under 1 µV in run B
   * - 5
     - The eye budget took a noise gain of 1.19 at tt only. A boosted CTLE
       shapes white pad noise by 1.4 to 3, which at ss left 10 to 15 mV
       against the 20 mV row.
     - high
     - Noise stated as the receiver's total input-referred 1.2 mV rms times
       the CTLE's DC gain; the shaped figure and the CTLE's own .noise figure
       printed beside it; an ss column in the budget.
     - ``model_inner_eye`` with 1.2 mV times the DC gain, and the project row
       ``model_inner_eye_circuit`` with the CTLE's own output noise, at every
       corner; the model bench prints both noises (``model.noise_input_mv``,
       ``model.noise_circuit_mv``)
   * - 6
     - Superposed pulse responses omit CTLE compression and slicer kickback,
       about 10 mV of a 45 to 55 mV eye, 18 to 29 % against the 20 %
       agreement row.
     - high
     - Pulse responses taken with the slicers clocking over at least 64 UI,
       and the CTLE's large-signal transfer applied to the superposed
       waveform.
     - ``model_agreement`` at every corner; the model bench's clocked and held
       transients (``model.kickback_mv``, ``model.superposition_error_mv``)
   * - 7
     - A ±210 mV DAC saturates before the outer eye's upper edge once trim is
       added, so the eye search finds a false edge and calibration reports no
       fault.
     - high
     - 9-bit DAC of ±340 mV at 1.33 mV; CAL_RANGE when the trim leaves less
       headroom than the largest outer threshold; NO_EDGE when no edge is
       found before full scale.
     - ``offset.range_mv`` at every corner; the logic bench's cases
       ``cal_range``, ``cal_headroom`` and ``no_edge``
   * - 8
     - A boost pair needs 3.4 to 3.9 times the input OTA's gm, and its tail
       current drops the node common mode by 130 to 360 mV at the top code,
       so boost moves group delay.
     - high
     - ctle_boost is a boost pair and a crossed twin on one constant tail;
       the code steers current between them.
     - ``ctle.cm_shift_mv`` (4.2, 13.8 and 3.7 mV at tt, ss and ff in run B);
       ``ctle_gd_spread`` at every code
   * - 9
     - A calibration switch after the coupling capacitors leaks the far end's
       data into the trims, up to 19 mV, which no bench would see.
     - medium
     - A series switch between each coupling capacitor and the CTLE input,
       open during calibration, with shunts to vcm on the CTLE side.
     - ``term_leak``: the leak through the open series switch at 8 GHz,
       6.5e-6 % at tt and at most 3.2e-4 % (ss) in run B
   * - 10
     - A fault aimed at a lane row reruns the lane at every corner, about 21
       more minutes of CI.
     - medium
     - Faults aim at the ctle, offset and model benches only.
     - the planted faults aim at the ctle and logic benches; the CI time is
       printed by ``.ci/run``

The first review also found sound the energy sum, the pad pole, the return
loss, the training time, 127 compared symbols as one PRBS7 period, and the
low-pass's own group-delay spread.

Second review of the plan
-------------------------

A second reading of the specification and the plan found four cases. Two
changed the plan, and the changed plan went to a further reviewer with only the
specification and the plan, whose findings follow in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The d2g words share about 245 ps of valid time and ck1g's edges fall
       80 ps inside it, but rx_logic's capture flops sit behind its routed
       clock tree. An edge 80 ps before the window closes plus 100 ps of tree
       samples d2g 20 ps after it starts to change.
     - high
     - The flow is given the slice's minimum and maximum d2g arrivals against
       both ck1g edges at each corner, and times capture with the propagated
       clock inside its setup and hold checks.
     - ``flow_setup`` and ``flow_hold`` from the flow bench in CI
       (doc/datasheet.rst, Logic layout), with the d2g window of the
       clocking bench at tt, ss and ff written into the SDC by ``make sdc``
       and the clock propagated; ``ck1g_margin`` at every corner
   * - 12
     - At ss the coupling time constant (500 fF, 640 kΩ, ×1.44) is 461 ns, so
       random PAM4 of 186 mV rms wanders by 1.5 mV rms, more than the noise
       budget, and a 64 UI pulse response drops it.
     - high
     - The coupling bias resistor is 2.56 MΩ, which leaves about 0.77 mV rms
       at ss; the model adds the coupling network's tail beyond its measured
       cursors.
     - ``term_corner`` at every corner; ``model.wander_mv`` and
       ``model.coupling_us``, and the model's test of the wander against its
       closed form and a random stream
   * - 13
     - Four dividers with synchronous reset on phases 62.5 ps apart, and no
       synchroniser: a release of rst just after a ck0 edge starts divider 0 a
       period after the others, which pairs the wrong symbols, and retraining
       does not reset the dividers.
     - high
     - rst_sync synchronises rst on ck0 and retimes it through ck1, ck2 and
       ck3, so every divider leaves reset on its own phase in order, whatever
       the release time.
     - ``clock_order``: eight releases across one 250 ps period at every
       corner
   * - 14
     - Offset calibration runs at one boost code, while steering current
       between the boost pair and its twin moves the CTLE's offset by several
       mV from code to code, so the middle thresholds keep a stale trim.
     - medium
     - The training calibrates the offsets at each boost code before that
       code's eye search, and restores the winning code's trims.
     - the logic bench's ``normal`` and ``retrain`` cases on the model's
       table at tt, whose codes carry the CTLE's offset at each code from its
       seeded mismatch (``model.offset_code0_mv`` to ``offset_code7_mv``)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At ss, five coupling time constants are 147,200 tail cursors of 2.8 to
       8.5 µV. On a 0.1 mV grid their rounding either drops the wander or makes
       a false 4 mV rms of it, against 0.77 mV by the closed form and by a
       time-domain run; an exact convolution costs hours a corner.
     - high
     - The model keeps its 64 measured cursors and adds the tail beyond them
       as one Gaussian term, σ = σ_sym·√(Σh²), in quadrature with the noise.
       The eye budget gains a wander line (about 3.5 mV at ss).
     - the model's test of the wander against its closed form and a random
       stream; ``model.wander_mv`` at every corner
   * - 16
     - A kit flip-flop takes 74 ps from clock to output at ss, so a hop of the
       reset chain from one phase to the next (62.5 ps) misses its edge and
       divider 1 leaves reset a period late at every release time.
     - high
     - rst_sync synchronises on two flip-flops of its own on ck0 and retimes
       through latches that are open while their phase is low, one on each
       phase, so each reset settles in its phase's low half and its divider
       takes it on the following high half (196 ps at ss with doubled wire
       loads). Latches open on the high half left the divider 67 to 74 ps at
       ss with doubled loads, and three dividers started a period late.
     - ``clock_order`` at every corner; ``clocking.order_errors_55ps``, a run
       at tt with the phases 55 ps apart; ``make wires`` (doc/wire_loads.rst);
       the cell test of the reset order
   * - 17
     - The slice's d2g arrivals are taken at the specification's corners,
       while the stock flow times the logic with the kit's libraries at other
       voltages and temperatures (an FO4 delay 8.9 % slower at the slow corner,
       5.4 % faster at the fast), which uses up the 5 % derate in hold.
     - medium
     - The clocking bench measures an FO4 inverter of the kit's devices at
       the corner and at the library's supply and temperature, and ``make
       sdc`` scales the SDC's clock-path derates by the ratio (0.95 / 1.071
       early, 1.05 / 0.970 late).
     - ``clocking.fo4_ps`` and ``clocking.fo4_library_ps`` at every corner,
       with the measurement's tests; ``flow_hold`` and ``flow_setup`` from
       the flow bench in CI

The reviewer also found sound the coupling time constants (1.28 µs at tt,
1.84 µs at ss, 0.82 µs at ff) and the group delay that the larger resistor
leaves (0.13 ps at 0.5 GHz), the reset order when every hop meets its timing,
and calibration at each boost code, whose training time is 83 to 93 µs against
the 100 µs stretch row, or about 28 µs when all eight codes are calibrated
before one settling wait.

Review after the first lane
---------------------------

The landed slice was read as at a design review, its netlists, benches and the
waveforms of a clean-clone CI run, and the plan for training, the model and
the corners went to a reviewer with only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The ctle bench integrated its noise only from 50 MHz to 8 GHz, and even
       so the CTLE's output noise at ss was 2.12 mV rms. A model with 1.2 mV
       times the DC gain would show about 35 mV of inner eye that the circuit
       does not support.
     - high
     - Noise integrated to 40 GHz at every code, and the model's eye with the
       circuit's own output noise beside the specification's.
     - ``ctle.noise_out_code0_uv`` to ``noise_out_code7_uv`` (to 40 GHz);
       ``model_inner_eye_circuit`` at every corner
   * - 19
     - Training ranked codes by vertical margin at one instant, and nothing
       that the logic drove moved the sample in time, so at ss a tall, narrow
       code would win.
     - high
     - A signed phase code from the logic, applied by the bench's clock
       sources; a code is eligible only when its centred thresholds see no
       error 0.15 UI either side of its centre.
     - the logic bench's ``narrow`` and ``none_eligible`` cases;
       ``lane_eye_width`` at the trained code
   * - 20
     - Slicers and DACs were characterised at 0.45 V input common mode, while
       the CTLE's output sits at 0.437 V at ss and 0.484 V at ff, which put
       the outer thresholds about 15 % inside their targets at ff.
     - medium
     - The offset, model and lane benches characterise at the corner's CTLE
       output common mode.
     - ``offset.common_mode_mv`` and ``model.common_mode_mv`` at every corner;
       ``lane_threshold_placement``
   * - 21
     - The lane's eye height took each sub-eye at its own best instant,
       while the three slicers of a phase share one.
     - medium
     - Height at the common sampling instant, widths around the thresholds in
       use.
     - ``lane_eye_height`` and ``model_agreement``
   * - 22
     - The code, thresholds and sampling instant were chosen on an ideal
       threshold source with the slicers held.
     - medium
     - The choice moves to training on the model, whose runs use the real
       DACs and clocked slicers.
     - the lane on the trained codes (``lane.boost_code``, ``lane.phase``)
   * - 23
     - Clocked pulse responses at eight codes cost about 340 CPU minutes over
       the model and lane benches, beyond CI's 120 minutes on two cores.
     - medium
     - Pulse responses from each code's .ac, and one clocked transient a
       corner for kickback and a check of the linear result.
     - ``cpu_s`` of every bench; the CI wall time
   * - 24
     - Thresholds centred on the model and used on the transistors had no row
       that saw where they landed.
     - medium
     - The lane prints the worst distance of a trained threshold from its
       transistor sub-eye's centre, as a share of the sub-eye height.
     - ``lane_threshold_placement`` ≤ 15 % (project row)
   * - 25
     - No deck gave the CTLE any mismatch, so its offset never moved with the
       code and calibration at every code was never exercised.
     - medium
     - Every matched CTLE pair carries a seeded threshold offset in the ctle,
       model and lane decks.
     - ``model.offset_code0_mv`` to ``offset_code7_mv``; the logic bench;
       ``lane.trim_spread_lsb``
   * - 26
     - The eye budget at ss took jitter on the eye's slope and had no line for
       the peak-summed crosstalk, so the ss inner eye was about 20 mV, not 27.
     - medium
     - The model's own 1e-12 contour with jitter and peak-summed crosstalk
       replaces the budget's estimates.
     - ``model_inner_eye`` at ss

Review of an attenuated CTLE input
----------------------------------

The CTLE is not linear at the full pad swing (doc/failures.rst, Lane). A
resistive tap in rx_term that would halve the CTLE's input, with S1 and S2
scaled down and the gain restored in S3, went to a reviewer with only the
specification and the plan. The reviewer simulated single devices and a pair
with an ideal tail on the kit's models, and estimated what the plan does not
give (node capacitances, section powers). The change was not adopted as it
stood.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Every noise source but S3's loads sees half the signal, so the 1e-12
       noise term doubles and the inner eye with the circuit's own noise
       falls by about 28 mV at tt and 30 mV at ss.
     - high
     - Not adopted; the pad feed stays.
     - ``model_inner_eye_circuit``
   * - 28
     - Measured from the tap, the DC gain doubles and so does the 1.2 mV
       input noise that the model scales by it.
     - medium
     - The DC gain is taken from the pad to the slicer, as the model bench
       does.
     - ``model_inner_eye``
   * - 29
     - At ±100 mV a pair at the highest current density that a tail allows
       still compresses 4.5 to 11 % over the corners; 2 % needs about ±43 mV.
     - high
     - A linear range budget at every OTA input at full swing.
     - the model bench's ``superposition_error_mv`` at every corner
   * - 30
     - S3's linear output at 2 % compression is about 0.3 of its tail current
       times its load, 123 to 169 mV at ss against an outer level near 130 mV
       before peaking, and doubling its gain at the same current takes six to
       eight times the fins.
     - high
     - Not adopted; S3 keeps its size.
     - ``model_agreement`` at every corner
   * - 31
     - The larger S3 would add 1.6 to 2.2 fF to each S2 node and lower the ss
       bandwidth from about 8 to 5.7 GHz (estimate).
     - medium
     - Not adopted.
     - ``lane_eye_width`` at ss, ``ctle_gd_spread``
   * - 32
     - One static transfer after the whole response misses S3's compression
       ahead of its own pole: at the top code the 8 GHz fundamental of a ±3
       alternation is 2.9 times the DC output level at tt and 3.4 at ss.
     - medium
     - The model is to follow the large-signal response, for example from
       each section's own transfer or a short full-swing transient at each
       code.
     - ``model_agreement``; pending
   * - 33
     - ``model_agreement`` compares heights at the model's own instant, and
       ``lane_threshold_placement`` is vertical only, so nothing bounds how far
       the model's instant is from the transistor eye's centre.
     - medium
     - The lane prints the transistor eye's best instant beside the model's.
     - ``lane.best_instant_ps`` and ``lane.sample_ps``; pending
   * - 34
     - A halved signal doubles the share of S1's offset in the trim range.
     - low
     - Not adopted.
     - the logic bench's ``cal_range`` case
   * - 35
     - A switch in a 25 Ω leg would put its on-resistance into both the
       termination and the tap ratio.
     - low
     - Not adopted; the switches stay on the CTLE side of the coupling
       capacitors.
     - ``term_return_loss``, ``term_corner``

The reviewer found sound the return loss with a tap (0.2 to 1.6 dB better at
8 GHz), the coupling corner and its group delay (0.08 to 0.12 ps), the tap's
pole (85 to 424 GHz), the tap resistors' noise (0.16 mV referred to the pad at
105 °C), the pad's ESD capacitance and common mode, and the DAC's full scale
against the outer levels.

Review of the built project
---------------------------

The built project was read as at a design review: the lane and model benches,
the eye measurement, rx_logic's training and the logic document. Each case was
checked against the code before it was fixed. The lane figures below come from
transistors, in ``signoff sim signoff/pam4rx.toml lane --corner C`` at ss and
tt on commit a4db872 and at ff on commit d37faeb. The model's code comes from
the same command for the model bench at tt on commit a4db872.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The fix of case 20 had reached the offset and model benches but not
       the lane, which characterised its slicers and took its sampling delay
       at 0.45 V while the CTLE's output sits near 436 mV at ss and 484 mV at
       ff. At ff the DAC step is 1.642 mV at 0.45 V against 1.398 mV at
       0.484 V, so every outer threshold landed at 0.85 of its target, 13 to
       17 mV towards the middle of a 57 mV sub-eye, and about 7 % too far out
       at ss.
     - high
     - The lane measures the CTLE's output common mode at the corner and its
       boost code and characterises the trims, steps and sampling delay
       there. It prints ``lane.threshold_placement_pct``, the worst distance
       of an outer slicer's threshold, from its code and measured step, to
       its sub-eye's centre at the common instant, as a share of that
       sub-eye's height.
     - ``lane_threshold_placement`` ≤ 15 % (project row): 3.51, 3.37 and
       3.80 % at ss, tt and ff, at common modes of 436.4, 458.0 and
       484.2 mV; the lane's tests of the placement and of the common mode
       that it hands to the characterisation
   * - 37
     - ``lane_eye_height`` and ``lane_eye_width`` took each sub-eye at its own
       best instant and its width at its own midpoint, while the three
       slicers of a phase share one clock. Outer sub-eyes of 60 mV at −0.2 UI
       and +0.2 UI gave 60 mV where the common height is 30 mV.
     - medium
     - The height is taken at the common instant, and each sub-eye's width
       there around the thresholds that its four slicers have, the
       narrowest counting. The old figures stay as
       ``lane.best_eye_height_mv`` and ``lane.best_eye_width_ui``.
     - ``lane_eye_height``: 39.82, 56.70 and 48.92 mV at ss, tt and ff at
       the common instant, against 40.48, 58.87 and 57.02 mV at the best
       instants; ``lane_eye_width`` 0.242 UI at ss (still missed), 0.352 and
       0.641 UI; the eye test on the skewed synthetic waveform (30 mV)
   * - 38
     - The model's code in use fell back on the code open over the widest
       span when none was eligible, while rx_logic applies the code of
       largest margin at the centre phase. With code 3 at 15 mV and 0.05 UI
       and code 4 at 5 mV and 0.20 UI, the model took 4 and the logic 3.
     - medium
     - The model ranks as training does: eligible before not eligible, then
       the larger outer margin, the lower code on a tie.
     - the model bench's tests of that pair and of ties in both orders; the
       model bench at tt applies code 6, as the logic bench does on the
       model's typical table (53 LSB, none eligible)
   * - 39
     - The logic document gave 15 cases and code 3 with 37 LSB from the
       synthetic base table, while the bench trains on the model's typical
       table.
     - low
     - The figures of the logic bench on the model's typical table replace
       them.
     - ``signoff sim signoff/pam4rx.toml logic`` on commit d37faeb: 16 cases,
       0 failures, 25.41 µs, code 6 with 53 LSB
   * - 40
     - CI ran past the 30 minutes that the specification aims at on 8 cores
       (2258 s in run C, 2443 s on commit 5cae098), and neither the pending
       list nor the README said so. The lane takes 1,253 to 1,395 CPU seconds
       a corner in one thread, three or four of its front-end screens of 168
       symbols among them, and the faults group runs after the spec group.
     - medium
     - The miss is a row of the pending list with its figure; ``.ci/run``
       prints the wall time and ``make check`` the CPU seconds of every bench
       and their sum halved, the estimate for two cores.
     - the pending row ``ci_time``; the CPU report at the end of every CI run
   * - 70
     - The ctle bench judged one seeded draw from the source; the nominal
       circuit spread 5.59 ps from the pad at ss.
     - high
     - Both circuits from the pad; S2's cross-coupled share 0.75, its boost
       weights re-set.
     - ``ctle_gd_spread`` and ``ctle_gd_spread_nominal``, 4.48 ps at ss

Review of the tuning systems
----------------------------

The CTLE's failure record and a clean-clone CI run were read as at a design
review, and the plan's section on the CTLE's tuning systems went to a reviewer
with only the specification and the plan. The five findings were recomputed
from the netlists and the failure record before the plan took their fixes.
Rows 41 to 45 are findings 27 to 31 of the plan's review ("Design review of
the pam4rx plan", section "Review of the tuning systems"), in that order.
Row 44 is not covered in full yet, because the logic's flow still runs
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - A gm/g replica read at one small DC input tunes its own offset: with
       11.2 mV of offset on a 10-fin pair and 25 mV in, gm/g is 45 % off at one
       sigma, and a seed whose offset exceeds the input inverts the replica,
       which the loop then drives into latch.
     - high
     - The replica's offset is removed by a 9-bit trim on its padding pair
       that training finds before the slicers' calibration, in four searches
       with the loop held (the first with its bias at the low end), so the
       loop stays a DC loop. The cross-coupled bias is clamped off until the
       loop runs.
     - ``ctle_tune_error`` ≤ 2 % over 20 seeds at tt, ss and ff, the ctle
       bench's ``tune_latched``; the logic bench's cases tune_range,
       tune_alternating and tune_timeout
   * - 42
     - One replica bias for nodes that cancel different shares of their loads
       leaves each node's net conductance off by a different amount; at ss
       with the passives at 0.8 an a1 replica leaves a2 0.20/R high and an a2
       replica leaves a1 0.33/R low, past its latch point.
     - high
     - Every integrating node is a scaled copy of the replica: the same drop,
       density, cancelled share and gate and tail voltage.
     - the ctle bench's ``node_a1_ratio`` to ``node_out_ratio`` at tt, ss and
       ff, and ``make crossed``
   * - 43
     - Holding every pair inside its 1 % gm range at the full swing divides
       the inner swings by 4.5 to 8 and multiplies the output noise by that,
       past what the energy row allows.
     - high
     - Linearity is judged where the model needs it, by the superposition
       of pulse responses against the clocked transient; the 1 % range is a
       guide. The input is divided by 2 at rx_term's tap.
     - the project's row ``model_superposition`` (≤ 8 mV) at tt, ss and ff,
       with 8.43 and 13.18 mV at tt and ss on the divided input in run Q,
       missed and pending, against 49.6 mV at tt on the undivided one (model
       bench, transistor pulse responses); the planted
       fault ``tap_at_pad``, the coupling wired to the pads, takes it to
       54.9, 49.7 and 9.34 mV (model bench at each corner on commit a32430f
       with the patch applied); each pair's peak input and 1 % range are
       printed by the model bench
   * - 44
     - The plan's CPU budgets summed to 13,511 CPU s with the model-row fault
       and the flow, past what two cores give in 120 minutes.
     - high
     - Budgets per bench; the loop's trim search runs on operating points
       (the hold capacitor's charge stands as a source), about 10 CPU s a
       seed, not as a clocked transient.
     - ``.ci/run`` prints every bench's CPU seconds, their sum and half of it
   * - 45
     - A time-constant trim that charges a node from the tail column holds
       I·T/C, not gm/C, and lands the delay at ss at 1.33 times tt's.
     - medium
     - Input and comparison from one ladder, both signs averaged, the spare
       comparator calibrated first. Not built: the trim needs more tail
       current than the loads' drop leaves at ss (finding 47).
     - ``lane_eye_width`` at ss, pending

Review of the CTLE's loop and headroom
--------------------------------------

The CTLE's design note (doc/ctle.rst) went, with the specification and the
plan and nothing else, to a reviewer who worked its cases in numbers at the
worst corner and at the crossings, with the kit's devices in small decks of
its own.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - At 4.5 µA a fin a pair compresses 8.7 % at tt and 12.5 % at ff for
       ±100 mV, 4 to 7 times a pair at 10 to 14 µA a fin, and the
       cross-coupled pairs at 1.5 µA a fin read the node's own swing ahead
       of every pole, so the net conductance rises 5 % at ±50 mV. The
       superposition check cannot pass on this input range.
     - high
     - The input is divided by 2 at rx_term's tap, so the input pair reads
       half the pad's swing; the reviewed fallback (a model that carries each
       node's large-signal current) is not built.
     - the project's row ``model_superposition`` at tt, ss and ff and the
       planted fault ``tap_at_pad``
   * - 47
     - The loads drop their whole current, so no tail trim can raise the
       current at ss: a ×1.4 trim leaves 0.067 V across a tail. With the
       passives at 0.8 under ss a tail has 0.08 V.
     - high
     - No time-constant trim is built. The tails at ss keep 0.11 V or more;
       the crossing is listed with its figure.
     - the ctle bench's ``min_tail_mv``; ``make crossed``
   * - 48
     - The trim search, simulated as a clocked transient over 20 seeds and
       three corners, would cost 3,700 to 6,400 CPU s, and a million with a
       transistor copy of the DAC.
     - high
     - The benches run the search on operating points, each with the hold
       capacitor's charge emulated, about 10 CPU s a seed.
     - the ctle bench's ``cpu_s``
   * - 49
     - A time-constant replica of device capacitance needs a 6 mV input, where
       its offset leaves 32 to 46 % after averaging, and a kit capacitor
       moves by ×0.8 and ×1.2 apart from the devices.
     - high
     - No time-constant trim is built (finding 47).
     - ``lane_eye_width`` at ss, pending
   * - 50
     - With vcm 80 mV above the nodes, the input and S1 boost pairs drain at
       0.17 to 0.19 V where every other pair drains at 0.27 V, so their output
       conductance is 1.7 to 2.8 times the replica's, and a1 sits 11 to 16 %
       off at ss. The loop also holds a chord gain at 27 mV, not the
       small-signal ratio.
     - medium
     - vcm is back at the nodes' common mode; the replica reads 18 mV. The
       node ratios are printed.
     - the ctle bench's ``node_*_ratio`` at tt, ss and ff
   * - 51
     - The circuit's own noise, 5.6 mV rms at tt, needs about 61 mW of CTLE
       to reach the circuit-noise eye row, far past the energy row.
     - medium
     - ``model_inner_eye_circuit`` is recorded as out of reach by analysis.
     - pending, the model bench's ``inner_eye_circuit_mv``
   * - 52
     - A search that ends at a range end is accepted: an offset of +27 mV at ss
       pegs the code and leaves the gain 21 % low while training reports
       success.
     - medium
     - TUNE_RANGE when the applied trim is within two codes of either end;
       the range widened to ±34 mV, five sigma.
     - the logic bench's tune_range case and its tests at 252.9, 253.2,
       −252.5 and −253.5
   * - 53
     - The ceiling on the cross-coupled current leaves little margin at one
       end: at twice the nominal current, ff with the passives at 1.2 is
       close to its latch point.
     - low
     - The ceiling stands at twice the nominal current; the search at the
       crossings shows no latch and the gain held.
     - ``make crossed`` (the loop's figures at the four crossings)

Review of one set of trims
--------------------------

To fit a run of the kit's flow inside CI, train_seq keeps one set of twelve
trims instead of eight: each boost code is calibrated just before its own eye
search, and the winning code's trims are kept beside its centred thresholds.
The sequencer's inner registers take their reset on the clock, and host
writes to BOOST, PHASE and TUNE take effect a cycle after the transfer. The
change went, with the specification and the plan and nothing else, to a
reviewer who worked its cases in numbers by hand and ran a Monte Carlo of the
nine-step trim search.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - A noise draw of the typical table (seed 4) ended training in VERIFY at
       code 3, which a retrim of one step cannot explain on a code that
       passed its width walk.
     - high
     - The width walk's centre step counts as long as verify, so a code that
       errs at the centre gets no width, and a search edge is where a slicer
       errs on 6 of 192 counted cycles (doc/failures.rst, Logic).
     - ``test_edges_hold_still_from_one_noise_draw_to_the_next`` over seeds
       1 to 4; the logic bench
   * - 55
     - No step returns the phase code to the centre after a width walk, so
       verify could run 0.15 UI off centre.
     - high if so
     - None needed: the walk ends at phase code 0, and the apply step sets
       it to 0 again.
     - ``test_training_on_the_base_table``, phase code 0 after training
   * - 56
     - While rst is high the slice's dividers hold ck1g still, so an output
       whose reset is taken on the clock stays unknown through the reset.
     - high
     - The flip-flops that drive the slice and the bus keep their
       asynchronous assert.
     - the Icarus reset test (logic_reset), which now holds ck1g still from
       power-up into the reset before clocking it, 0 unknown bits; its stub
       with one output reset on the clock counts 9
   * - 57
     - Dropping seven sets of trims removes about 13 % of the cells, too
       little to bring a flow that ran past 60 CPU minutes to 20.
     - medium
     - The flow was profiled stage by stage, and its padding, utilisation,
       density and repair were changed with the logic (doc/failures.rst,
       Flow).
     - the flow bench in CI, with its CPU seconds
   * - 58
     - Calibrating the winning code a second time before verify moves an
       outer code by one step in 34 to 91 % of trainings, and can end a
       finished search in CAL_RANGE.
     - medium
     - The winner's own trims are kept beside its thresholds (108 bits) and
       applied with them, and the second calibration is gone.
     - the logic bench's check that THR's trim field reads the trims that
       the winner's calibration found, in every case that trains
   * - 59
     - The series switches now close at every code. The CTLE's input (about
       15 fF on the 500 fF coupling capacitor) shares charge at each closing,
       an offset of up to 3 % of the plate's symbol, which decays with the
       coupling's 1.3 µs and leaves about 0.6 of a DAC step at the slicers
       when the code's search begins after 2 µs.
     - low
     - None yet. A wait of 4 µs brings the offset under a third of a step
       and training to 88.8 µs, but on the typical table it turned the
       choice between codes 3 and 4 over with the noise draw, so the plan's
       2 µs stands.
     - pending (closing_residual); no bench simulates a closing
   * - 60
     - A retrain whose margins are all smaller than the first training's
       could keep the first training's code.
     - medium
     - None needed: a start from CTRL clears the best code's validity, margin,
       width and eligibility and every code's margin, and each code's walk
       writes its own width and eligibility again.
     - read in train_seq; the logic bench's retrain case trains on the same
       table, so no case retrains on smaller margins
   * - 61
     - A host write in training's last busy cycle takes effect a cycle later,
       on the trained values.
     - medium
     - busy is taken with the transfer, and a write taken while busy is
       dropped.
     - the logic bench's busy_writes case, whose skew 4 failed before the
       fix
   * - 62
     - With 2.5 ps phase steps, 0.15 UI truncates to 3 steps, 0.12 UI.
     - medium
     - None needed: the phase step is UI/40 (1.5625 ps), and 6 steps are
       exactly 0.15 UI.
     - ``test_the_phase_step_is_the_front_end_model_step``
   * - 63
     - If the checker stays locked with the switches open, ERRCNT gathers the
       errors of every calibration.
     - low
     - None needed: ERRCNT and SYMCNT count in VERIFY and once trained, and
       clear as verify begins.
     - the normal case's check that ERRCNT is zero after its long run

The reviewer also found sound the training time by the plan's step figures,
the trims' storage (108 bits, 216 with the winner's), the calibration's
independence of the phase code, the checker's alignment across a
calibration, reads straight after a delayed write, and CAL_RANGE found at a
late code.

Review of the one-tap DFE
-------------------------

The landed slice was read as at a design review and the plan's section on the
one-tap DFE went to a reviewer with only the specification and the plan.
Rows 64 to 69 are findings 32 to 37 of the plan's review ("Design review of
the pam4rx plan", section "Review of the one-tap DFE"), in that order. Rows 66
and 68 are covered only in part: the offset with the tap on is measured and
misses its rows, and h1 is not yet trained by the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 64
     - In the bank order 0-1-2-3 the wrap from phase 3 to phase 0 spans 22.5 µm,
       and each tap net carries 4.5 to 6 fF against the 1 fF that the loop
       budget assumed; a bench of two adjacent phases passes while the wrap
       fails.
     - high
     - Banks in the order 0, 1, 3, 2 along the bus, every hop one or two
       pitches (1.5 or 3 fF of route in slicer_bank), each tap net driven by
       an inverter of its own on the StrongARM's outputs.
     - dfe_loop_slack on every hop at tt, ss and ff with the bank's own
       loads; ``test_every_tap_net_carries_its_hop``
   * - 65
     - No row sees the tap as rx_slice wires it; a tap reversed on one hop
       doubles post1 while the lane's rows, read ahead of the tap, pass.
     - high
     - slicer_bank is one cell, instantiated by rx_slice and the dfe bench;
       the bench checks the signed weight of every slicer on every hop at
       code 63 with a = ±3.
     - dfe_tap_range at tt, ss and ff; the fault dfe_tap_polarity;
       ``test_slicers_take_the_previous_phase_in_threshold_order`` and the
       swap cases beside it
   * - 66
     - The offset with the tap on is never measured, and the tap tails'
       mismatch can leave the middle slicer near 10 mV off while
       slicer_offset reads 1.4 mV.
     - medium
     - The offset bench measures every trimmed seed again at code 63 with a =
       −3, −1, +1, +3 on the tap inputs; slicer_offset takes the worst
       deviation from h1·a and dfe_tap_offset the tap's own share.
     - slicer_offset and dfe_tap_offset on the offset bench, both missed at tt
       (doc/failures.rst, One-tap DFE) and listed as pending
   * - 67
     - Five bits of h1 cannot hold both the step and the range row at every
       corner while the step moves about 1.9 times from ss to ff.
     - medium
     - h[5:0], and a tail bias from a replica of the tap stack in dfe_dac.
     - dfe_tap_step and dfe_tap_range at tt, ss and ff
   * - 68
     - Turning one conditioned search into an h1 code needs the ratio of the
       two DACs' steps, which the logic could hold only as a constant.
     - medium
     - h1 stepped by the sign of the conditioned difference until it is
       within one threshold step, with no stored ratio.
     - not yet: h1's training is not built, and the key dfe_training stands on
       the pending list
   * - 69
     - A tap taken after the SR latch is late at ss before its net adds a
       thing: the slicer takes 43 to 62 ps from its clock pin to its SR output.
     - high
     - The tap from the StrongARM's own outputs ahead of the buffers, through
       a driver of its own, with the loop stated at 5 mV into the previous
       slicer.
     - dfe_loop_slack and dfe_loop_errors at tt, ss and ff; both missed at ss
       after three recorded attempts (doc/failures.rst, One-tap DFE) and
       listed as pending

The reviewer also found sound the hold of the previous decision, the hop from
phase 3 to phase 0 being the same 62.5 ps as the others, offset calibration at
h1 = 0 as a starting point, the conditioned search's statistics in PRBS7, the
model's assumption of correct decisions for a 1e-12 estimate, the energy, and
the signed range row catching the in-cell polarity fault.
