from benches import crossed

PRINTED = """ctle ss: boost_top_db=12.6, boost_codes=7
row ctle_boost_top, met on the schematic: 12.6 dB (at least 8) at ss
row ctle_gd_spread, missed on the schematic: 5.4 ps (at most 5) at ss
row ctle_boost_codes, not measured: 1 of 1 runs gave no value: at ss, the command of bench ctle exited with 1
"""


def test_rows_keep_each_status_and_figure():
    found = crossed.rows(PRINTED)
    assert found["ctle_boost_top"] == ("met on the schematic", "12.6 dB (at least 8) at ss")
    assert found["ctle_gd_spread"][0] == "missed on the schematic"
    assert found["ctle_boost_codes"][0] == "not measured"


def test_figures_read_only_whole_lines():
    found = crossed.figures("seed 3: trim 4\nresidual_mv = 1.375\nlsb_mv = -2e-3\nnoise = nan\n")
    assert found == {"residual_mv": 1.375, "lsb_mv": -0.002}


def test_a_missed_row_and_a_silent_bench_are_failures():
    crossing = crossed.CROSSINGS[0]
    judged = crossed.Outcome("ctle", crossing, crossed.rows(PRINTED), {}, "")
    silent = crossed.Outcome("term", crossing, {}, {}, "signoff sim printed no row (exit 1)")
    found = crossed.failures([judged, silent])
    assert ("ctle", crossing.name, "ctle_gd_spread") in found
    assert ("ctle", crossing.name, "ctle_boost_codes") in found
    assert ("ctle", crossing.name, "ctle_boost_top") not in found
    assert ("term", crossing.name, "signoff sim printed no row (exit 1)") in found


def test_each_crossing_sets_its_own_corner_and_values():
    crossing = crossed.CROSSINGS[1]
    text = crossed.command("offset", crossing, "out")
    assert text[text.index("--corner") + 1] == "ff"
    assert ["--at", "temp=105", "--at", "vdd=0.665"] == text[text.index("--at"):text.index("--out")]
