import os
from pathlib import Path

import numpy as np
import pytest

from benches import clocking
from model import spice

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
CELLS = ("clk_buf", "clk_div", "demux_bit", "rst_sync")
CORNERS = {"tt": ("TT", 25, 0.70, 1.0), "ff": ("FF", 0, 0.735, 0.8)}


def corner(name, folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models"
    process, temp, vdd, spread = CORNERS[name]
    models, compiled = kit / "ngspice" / f"7nm_{process}.pm", kit / "osdi" / "bsimcmg.osdi"
    if not models.is_file() or not compiled.is_file():
        pytest.skip("the ASAP7 models are not installed")
    header = folder / "header.spice"
    header.write_text(f'* {name}\n.include "{models}"\n.temp {temp}\n.param vdd={vdd}\n.param rfac={spread}\n.param cfac={spread}\n')
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {compiled}\n")
    return spice.Corner(name, name, vdd, temp, spread, spread, header, netlist, folder)


@pytest.fixture
def typical(tmp_path):
    return corner("tt", tmp_path)


def test_demux_puts_the_earlier_decision_on_q0(typical):
    decisions = [0, 1, 1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0]
    first = 4
    transitions = [(clocking.source_edge(0, first + cycle) + 40 * PS, bit) for cycle, bit in enumerate(decisions)]
    stop = clocking.source_edge(0, first + len(decisions) + 3)
    body = "\n".join([
        clocking.BENCH_CELLS,
        "vsupply vdd 0 {vdd}",
        f"vck ckin 0 {clocking.clock_source(0)}", "rck ckin cki 50", "xbuf cki ck vdd 0 clk_buf", "cck ck 0 5f",
        "vrst rstin 0 pwl(0 {vdd} 0.55n {vdd} 0.575n 0)", "rrst rstin rst 50",
        "xdiv ck rst ck2g ck2gb ck1g vdd 0 clk_div",
        f"vd din 0 {clocking.data_pwl(transitions, 0)}", "rd din dpin 50", "xdrv dpin d vdd 0 bench_driver",
        "xdmx d ck2g ck2gb q0 q1 vdd 0 demux_bit", "cq0 q0 0 2f", "cq1 q1 0 2f",
        ".options minbreak=1e-15", f".tran 2p {stop:.6e}", ".control", "run",
        "write demux.raw v(ck) v(ck2g) v(ck1g) v(d) v(q0) v(q1)", ".endc"])
    _, waves = spice.run(spice.deck(typical, body, "demux order"), "demux", typical.folder, stop=stop, raw="demux.raw", minutes=2)
    time = waves["time"]

    rises = clocking.crossings(time, waves["v(ck2g)"], 0.35, "rise")
    falls = clocking.crossings(time, waves["v(ck2g)"], 0.35, "fall")
    assert np.diff(rises) == pytest.approx(500 * PS, abs=2 * PS)
    ck_falls = clocking.crossings(time, waves["v(ck)"], 0.35, "fall")
    assert all(0 < rise - ck_falls[ck_falls < rise][-1] < 125 * PS for rise in rises)

    checked = 0
    for rise in rises[1:-1]:
        fall = falls[falls < rise][-1]
        earlier, later = clocking.sample_bits(time, waves["v(d)"], [fall, rise], 0.7)
        q0, q1 = clocking.sample_bits(time, waves["v(q0)"], [rise + 200 * PS], 0.7) + \
            clocking.sample_bits(time, waves["v(q1)"], [rise + 200 * PS], 0.7)
        assert (q0, q1) == (earlier, later)
        checked += earlier != later
    assert checked >= 2

    ck1g = clocking.crossings(time, waves["v(ck1g)"], 0.35)
    ck1g = ck1g[ck1g > rises[0]]
    assert np.diff(ck1g) == pytest.approx(500 * PS, abs=2 * PS)
    assert all(abs(edge - falls[np.argmin(abs(falls - edge))]) < 20 * PS for edge in ck1g)


@pytest.mark.parametrize("spacing", [clocking.PERIOD / clocking.PHASES, clocking.CLOSE_SPACING])
def test_reset_reaches_each_phase_in_order_a_cycle_after_capture(typical, spacing):
    release = 0.93e-9
    stop = 2.2e-9
    lines = ["vsupply vdd 0 {vdd}", f"vrst rstin 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + clocking.RAMP:.4e} 0)",
             "rrst rstin rst 50", "xsync rst ck0 ck1 ck2 ck3 rst0 rst1 rst2 rst3 vdd 0 rst_sync"]
    for phase in range(clocking.PHASES):
        lines += [f"vck{phase} ckin{phase} 0 {clocking.clock_source(phase, spacing)}", f"rck{phase} ckin{phase} cki{phase} 50",
                  f"xbuf{phase} cki{phase} ck{phase} vdd 0 clk_buf", f"cck{phase} ck{phase} 0 {{3f*wire*cfac}}",
                  f"xdiv{phase} ck{phase} rst{phase} ck2g{phase} ck2gb{phase} ck1g{phase} vdd 0 clk_div"]
    probes = " ".join(f"v(ck{phase}) v(rst{phase})" for phase in range(clocking.PHASES))
    lines += [".options minbreak=1e-15", f".tran 2p {stop:.4e}", ".control", "run", f"write sync.raw {probes}", ".endc"]
    _, waves = spice.run(spice.deck(typical, "\n".join(lines), "reset order"), "sync", typical.folder, stop=stop,
                         raw="sync.raw", minutes=2)
    time = waves["time"]

    ck0 = clocking.crossings(time, waves["v(ck0)"], 0.35, "rise")
    captured = ck0[ck0 > release + clocking.RAMP][0]
    cycle = int(np.argmin(abs(ck0 - captured))) + 1
    for phase in range(clocking.PHASES):
        rises = clocking.crossings(time, waves[f"v(ck{phase})"], 0.35, "rise")
        falls = clocking.crossings(time, waves[f"v(ck{phase})"], 0.35, "fall")
        assert np.interp(release, time, waves[f"v(rst{phase})"]) > 0.6
        released = clocking.crossings(time, waves[f"v(rst{phase})"], 0.35, "fall")
        released = released[released > release]
        assert released.size == 1
        # each stage opens on its phase's low half, and its divider takes the reset on the following high half
        launch = rises[np.argmin(abs(rises - (ck0[cycle] + phase * spacing)))]
        opens = falls[falls > launch][0]
        assert opens < released[0] < rises[rises > opens][0] - 40 * PS


@pytest.mark.parametrize("clock, reset", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_operating_point_holds_with_the_clocks_stopped(tmp_path, clock, reset):
    # a dynamic node floats while its clock is stopped, and ngspice found no operating point at ff with three
    # such demux bits, so every node of these cells must have a driven or latched level at any static clock
    fast = corner("ff", tmp_path)
    lines = ["vsupply vdd 0 {vdd}", f"vck ck 0 {{{clock}*vdd}}", f"vrst rst 0 {{{reset}*vdd}}", "vd d 0 0",
             "xsync rst ck ck ck ck r0 r1 r2 r3 vdd 0 rst_sync"]
    for phase in range(clocking.PHASES):
        lines.append(f"xdiv{phase} ck r{phase} ck2g{phase} ck2gb{phase} ck1g{phase} vdd 0 clk_div")
        lines += [f"xdmx{phase}_{bit} d ck2g{phase} ck2gb{phase} q{phase}_{bit} p{phase}_{bit} vdd 0 demux_bit"
                  for bit in range(clocking.SLICERS_PER_PHASE)]
    lines += [".control", "op", "let ck2g = v(ck2g0)", "let ck2gb = v(ck2gb0)", "let ck1g = v(ck1g0)", "print ck2g ck2gb ck1g",
              ".endc"]
    log, _ = spice.run(spice.deck(fast, "\n".join(lines), "stopped clocks"), "stopped", fast.folder, minutes=2)
    found = spice.values(log)
    assert {"ck2g", "ck2gb", "ck1g"} <= set(found)
    assert found["ck2g"] + found["ck2gb"] == pytest.approx(0.735, abs=0.01)
