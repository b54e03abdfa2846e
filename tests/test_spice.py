import subprocess
import sys

import numpy as np
import pytest

from model import spice
from model.spice import SimulationError, read_raw, values


def write_raw(path, names, table, complex_data=False, points=None):
    head = ["Title: * test", "Plotname: test", f"Flags: {'complex' if complex_data else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    kind = np.complex128 if complex_data else np.float64
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(table, dtype=kind).tobytes())


def test_real_plot_read_by_name(tmp_path):
    table = np.array([[0.0, 0.1, -2.0], [1e-12, 0.2, -3.0], [2e-12, 0.4, -5.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "I(VDD)"], table)
    waves = read_raw(tmp_path / "a.raw")
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert waves["v(a)"] == pytest.approx([0.1, 0.2, 0.4])
    assert waves["i(vdd)"] == pytest.approx([-2.0, -3.0, -5.0])


def test_complex_plot_keeps_phase(tmp_path):
    table = np.array([[1e9, 1 + 1j], [2e9, -1j]])
    write_raw(tmp_path / "b.raw", ["frequency", "v(out)"], table, complex_data=True)
    waves = read_raw(tmp_path / "b.raw")
    assert waves["frequency"] == pytest.approx([1e9, 2e9])
    assert np.angle(waves["v(out)"]) == pytest.approx([np.pi / 4, -np.pi / 2])


def test_missing_cut_or_garbled_raw_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "c.raw", ["time", "v(a)"], np.zeros((3, 2)), points=4)
    with pytest.raises(SimulationError, match="short"):
        read_raw(tmp_path / "c.raw")
    (tmp_path / "d.raw").write_bytes(b"Title: x\nBinary:\n" + bytes(16))
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "d.raw")


def test_values_read_from_a_log():
    assert values("boost = 8.25\n  gd_spread=-1.5e-12\nnoise\n") == {"boost": 8.25, "gd_spread": -1.5e-12}


def test_cpu_seconds_counts_a_waited_child():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = spice.cpu_seconds() - before
    assert 0.35 < spent < 3
