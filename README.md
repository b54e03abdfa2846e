# pam4rx

pam4rx is a PAM4 receiver slice for die-to-die links over an organic package. It
takes 16 GBd (32 Gb/s) at the pad and delivers its decisions as 24 demultiplexed
bits at 2 GHz for the logic, which brings them to a 32-bit word at 1 GHz. It is a
pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 % and 0 to
105 °C, in hand-written ngspice netlists.

The equalizer is a linear-phase gm-C CTLE: a fifth-order low-pass of elementary
OTAs whose boost comes from a pair of zeros of equal frequency and opposite sign,
so boost changes gain and not group delay. Twelve StrongARM slicers, three on
each of four 4 GHz clock phases, each with its own 9-bit threshold DAC for trim
and threshold, feed a transistor 1:2 demux. Each slicer also carries a one-tap
DFE: three tap pairs, switched by the previous phase's three decisions, move its
trip point by h1 times the previous level, with h1 set by a 6-bit DAC.

```
            150 fF            ck0..ck3, 4 GHz, from the bench
 padp ──┬── rx_term ── ctle ──┬── thr_dac + slicer ×12 ── demux_bit ×12 ── d2g[23:0] ── rx_logic ── data[31:0]
 padn ──┘  100 Ω, AC   S1 S2 S3  └── (3 per phase)            1:2 on ck2g_p    @ 2 GHz     2:1, Gray,   @ 1 GHz
           coupling    boost in S1, S2      clk_buf ×4, clk_div ×4, rst_sync ── ck2g_p, ck1g
 bias ── ctle, rx_term
```

## Results

Every row of the specification and the project at every corner. The run
column names the run that printed the row's figures:

- R: `.ci/run` on a clean clone of commit 95723df on 8 cores with nothing
  else running, on commit d4fc789's netlists; it ended in `SIGNOFF OPEN` in
  5,107 s with the figures of runs P and Q. The CPU times below are its own.
- Q: `signoff sim signoff/pam4rx.toml model --corner tt`, `ss` and `ff` on
  commit e72ba98, whose circuit is commit d4fc789's, the three corners beside
  one another and beside development runs of the CTLE.
- P: `signoff sim signoff/pam4rx.toml BENCH --corner tt,ss,ff` for the ctle,
  lane and offset benches on commit d4fc789, beside one another, with S2's
  cross-coupled share and boost weights as built. The ctle bench takes the
  group delay from the pad, on the nominal circuit and on the seeded draw.
- N: `.ci/run` on a clean clone of commit 186b76a on 8 cores with nothing
  else running, with the DFE's tap pairs in the slicers at h1 = 0 and the
  slicers trimmed with their tap inputs held; it ended in `SIGNOFF OPEN` in
  4,845 s. The faults run the short benches `ctle_ac` and `model_front`
  (project rows `ctle_ac_boost_codes` and `model_front_division`, met at every
  corner). Rows marked P, M or J were not changed by it.
- M: `.ci/run` on a clean clone of commit 5d694e8 on 8 cores, with the DFE's
  tap pairs in the slicers at h1 = 0. It was stopped after its spec check:
  the lane at ff, the offset bench at ss and ff and the model bench at ff ran
  past their time-outs while other simulations of the DFE's design shared the
  machine, so those cells are empty (—). Rows without a figure of run M keep
  run J's.
- J: `.ci/run` on a clean clone of commit 02566e1 on 8 cores with nothing
  else running (`make check`, with `signoff run signoff/pam4rx.toml` at every
  corner, the flow of rx_logic and the five planted faults among them), which
  ended in `SIGNOFF OPEN`. Every block and model figure is the same as in
  run H, the clean-clone CI of commit b9040a8 on the same netlists.

The source says whether a figure comes from ngspice runs of the transistor
netlists (with estimated wire loads and no extracted layout), from the
statistical model built on them, from the logic's RTL in Verilator and
Icarus, or from the kit's OpenROAD flow. A figure in parentheses was printed by
the bench at a corner where the row does not judge it, and an empty cell is a
corner that the bench does not run at.

| Row | tt | ss | ff | Limit | Bench | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| `lane_prbs_tt` | 0 | (0) | (0) | ≤ 0 symbols | lane | transistors | P | met |
| `lane_prbs` | 0 | 0 | 0 | ≤ 0 symbols | lane | transistors | P | met |
| `lane_symbols` | 127 | 127 | 127 | ≥ 127 symbols | lane | transistors | P | met |
| `lane_eye_height` | (36.30) | 40.91 | (29.09) | ≥ 35 mV | lane | transistors | P | met |
| `lane_eye_width` | (0.4922) | 0.3516 | (0.4922) | ≥ 0.3 UI | lane | transistors | P | met |
| `lane_energy` | 0.3330 | (0.3011) | (0.4386) | ≤ 0.6 pJ/b | lane | transistors | P | met |
| `lane_threshold_placement` | 2.117 | 3.912 | 6.612 | ≤ 15 % | lane | transistors | P | met |
| `model_agreement` | 2.704 | 0.777 | 2.150 | ≤ 20 % | lane | model against transistors | P | met |
| `lane_replay_agreement` | 0 | 0 | 0 | ≤ 0 errors | lane | RTL against transistors | P | met |
| `ctle_boost_top` | 10.23 | 11.68 | 8.406 | ≥ 8 dB | ctle | transistors | P | met |
| `ctle_boost_bottom` | −1.864 | −3.626 | −1.047 | ≤ 0 dB | ctle | transistors | P | met |
| `ctle_boost_codes` | 7 | 7 | 7 | ≥ 5 codes | ctle | transistors | P | met |
| `ctle_gd_spread` | 4.241 | 4.478 | 3.058 | ≤ 5 ps | ctle | transistors | P | met |
| `ctle_gd_spread_nominal` | 4.241 | 4.478 | 3.058 | ≤ 5 ps | ctle | transistors | P | met |
| `ctle_tune_error` | 1.630 | 1.787 | 1.345 | ≤ 2 % | ctle | transistors | P | met |
| `ctle_tune_phase_margin` | 68.52 | 85.12 | 58.04 | ≥ 45 degrees | ctle | transistors | P | met |
| `slicer_offset` | 12.88 | 18.62 | 14.75 | ≤ 8 mV | offset | transistors | P | not met, pending |
| `slicer_offset_seeds` | 20 | 20 | 20 | ≥ 20 seeds | offset | transistors | P | met |
| `dfe_tap_offset` | 12.25 | 19.00 | 13.37 | ≤ 2 mV | offset | transistors | P | not met, pending |
| `dfe_loop_slack` | 19.17 | −3.099 | 30.55 | ≥ 0 ps | dfe | transistors | M | not met at ss, pending after three attempts |
| `dfe_loop_errors` | 0 | 24 | 0 | ≤ 0 decisions | dfe | transistors | M | not met at ss, pending |
| `dfe_tap_step` | 0.7215 | 0.745 | 0.879 | ≤ 1 mV | dfe | transistors | M | met |
| `dfe_tap_range` | 34.80 | 31.47 | 41.17 | ≥ 20 mV | dfe | transistors | M | met |
| `model_inner_eye` | 0.3342 | 7.145 | 2.517 | ≥ 20 mV | model | model | Q | not met, pending after three attempts |
| `model_inner_eye_circuit` | −27.89 | −23.83 | −29.34 | ≥ 20 mV | model | model | Q | not met, pending |
| `model_superposition` | 8.432 | 13.18 | 4.085 | ≤ 8 mV | model | model against transistors | Q | not met at tt and ss, pending |
| `logic_bench` | 0 |  |  | ≤ 0 failures | logic | RTL | J | met |
| `logic_cases` | 24 |  |  | ≥ 4 cases | logic | RTL | J | met |
| `logic_reset` | 0 |  |  | ≤ 0 bits | logic | RTL | J | met |
| `flow_setup` | 16.68 |  |  | ≥ 0 ps | flow | OpenROAD flow | J | met |
| `flow_hold` | 14.24 |  |  | ≥ 0 ps | flow | OpenROAD flow | J | met |
| `flow_derate` | 5 |  |  | ≥ 5 % | flow | OpenROAD flow | J | met |
| `flow_route` | 0 |  |  | ≤ 0 violations | flow | OpenROAD flow | J | met |
| `train_time` (stretch) | 68.57 |  |  | ≤ 100 us | logic | RTL | J | met |
| `lane_8db` (stretch) | 0 |  |  | ≤ 0 symbols | lane8db | transistors | N | met |
| `clock_order` | 0 | 0 | 0 | ≤ 0 releases | clocking | transistors | M | met |
| `demux_setup` | 90.35 | 78.12 | 99.96 | ≥ 40 ps | clocking | transistors | M | met |
| `demux_hold` | 140.0 | 147.7 | 134.2 | ≥ 40 ps | clocking | transistors | M | met |
| `ck1g_margin` | 153.9 | 140.6 | 149.4 | ≥ 80 ps | clocking | transistors | M | met |
| `term_corner` | 0.1186 | 0.08353 | 0.1818 | ≤ 0.2 MHz | term | transistors | J | met |
| `term_return_loss` | 14.35 | 11.69 | 14.98 | ≥ 10 dB | term | transistors | J | met |
| `term_leak` | 2.933e−06 | 0.0001394 | 3.041e−07 | ≤ 2 % | term | transistors | J | met |

The flow rows are judged in CI by the flow bench, which takes up to four of
the machine's cores. In run J it took 3,319 CPU s on four threads. On one
thread it took 2,349 CPU s on commit 49497bc (run L1, with other flows beside
it), 2,012 of them in the detailed route (doc/failures.rst, Flow). Its planted
fault runs on the floorplan bench, which stops after the floorplan. The flow's
slack is the worse of the kit library's slow and fast corners with a 5 %
derate, on the routed layout with its extracted parasitics, and the layout is
plotted in `doc/img/rx_logic_layout.png`.

The input of the CTLE is divided by 2 at rx_term's tap, and a gm/g loop holds
every integrating node's conductance against its gm (doc/ctle.rst). The lane
runs on the codes that rx_logic trains: at each corner the lane bench runs the
model step, trains rx_logic in Verilator on the table that the step writes,
with the CTLE's own noise, and then runs the transistor lane at the trained
boost code, DAC codes and sampling instant. The far end launches 0.5 Vppd into a
matched 100 Ω differential load, 1.0 Vppd open circuit behind 50 Ω a side. The model's superposed pulse
responses follow the CTLE's clocked transient within 8.43, 13.18 and 4.09 mV
at tt, ss and ff at the model's codes 4, 5 and 6 (row `model_superposition`,
run Q; missed at tt and ss), and the model's eye agrees with the
transistor lane's within 2.7, 0.8 and 2.2 % (run P). The model's inner eye misses
20 mV at every corner: the skin-loss channel's long post-cursor tail, which a
linear-phase CTLE cannot take out inside the group-delay row, takes most of
it, and three recorded attempts on this CTLE show the row out of reach
(doc/failures.rst, The model's inner eye on the divided input). The lane over
the 8 dB channel (bench lane8db, stretch row `lane_8db`) chooses its codes
from its own front-end transients, because the model step runs the 6 dB
channel alone, and runs at tt alone. Every row that is not met or not run in
CI is listed with its reason in `signoff/pending`, so the sign-off ends in
`SIGNOFF OPEN`. The figures of every block, the model, the logic and its
layout are in `doc/datasheet.rst`, and the crossed corners in
`doc/crossed_corners.rst`. Every row at every corner with the wire loads
doubled, beside its value at the estimated loads, is in `doc/wire_loads.rst`
(transistors, and the model on them, netlists of commit 60aaf29). That study
was made before the CTLE's loop and divided input and has not been run on the
present netlists.

A lane run compares 127 symbols, one PRBS7 period, after 33 of settling, at
each corner. It shows that the slice decides every symbol of that period
correctly with both aggressors switching, and gives the eye of that period at
the slicer inputs. It proves no error rate: ngspice's devices are silent in a
transient, so the rate at 1e-12 is the statistical model's estimate, with the
noise and jitter that it assumes.

The benches of run R took 30,706 CPU seconds in all, as `make check` prints
at its end, and CI took 5,107 s on 8 cores, of which the spec check took
3,796 s and the six planted faults 1,057 s. That misses the 30 minutes and the
11,000 CPU s that the specification aims at (`signoff/pending`, ci_time). The
benches that carry the twelve slicers take most of it: the three lanes 5,437
s, the 8 dB lane 2,063 s, the model 3,606 s and clocking 3,830 s. The flow
takes 6,071 s. Each fault runs a short bench, 39 to 429 CPU s a corner.

## Commands

    make lane          # the typical-corner transistor lane, through signoff
    make logic         # build rx_logic's Verilator bench
    make tables        # the model bench at tt, which writes the logic's typical table
    make model-plots   # margin scans of the model at tt and ss
    make crossed       # each block's shortest bench at the crossed corners, outside CI
    make sdc           # the slice's d2g arrivals and FO4 ratios from the clocking bench, into flow/rx_logic.sdc
    make flow          # the flow bench alone (CORES threads), and its layout plot
    make wires         # every slice bench at tt, ss and ff with the wire loads doubled, outside CI
    make check         # build, unit tests, signoff run on every configuration, CPU seconds, then the pending list

`make check` is the test command, and `.ci/run` installs what it needs and calls it.

The project needs `signoff`, the sign-off command installed on the design machine
(`signoff help`), with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and Python 3.11.
The flow bench and `make flow` also need OpenROAD-flow-scripts with its asap7 platform under
`$FLOW_HOME` (OpenROAD, Yosys with its built-in slang reader, KLayout) and
`$PYTHON_EXE`, a Python with the klayout module, for the layout plot.
`signoff run signoff/pam4rx.toml` judges every row of the specification at the
typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
with its reason.

## Documents

- `doc/datasheet.rst`: ports, operating conditions and the measured figures.
- `doc/netlists.rst`: device, wire-load and mismatch conventions of the cells.
- `doc/logic.rst`: rx_logic's ports, registers, training and bench.
- `doc/crossed_corners.rst`: each block's shortest bench at the crossed corners (generated by `make crossed`).
- `doc/wire_loads.rst`: every figure of the slice's benches with the wire loads estimated and doubled (generated by `make wires`).
- `doc/design_review.rst`: the faults found in the plan, their fixes and what covers them.
- `doc/failures.rst`: design failures met, with cause and fix.
