import re
from dataclasses import dataclass

import pytest

from model import spice

CELLS = spice.ROOT / "cells"
PHASES = 4
THRESHOLDS = 3
SLICERS = PHASES * THRESHOLDS
SLICER_PORTS = "inp inn thp thn ck q qb tp0 tp1 tp2 tn0 tn1 tn2 vtap tq tqb vdd vss".split()
TOKEN = re.compile(r"\w+=\{[^}]*\}|\S+")

# the banks sit in bus order 0, 1, 3, 2, so the hops out of phases 1 and 3 are two pitches long
TAP_FEMTOFARADS = {0: 1.5, 1: 3.0, 2: 1.5, 3: 3.0}


@dataclass
class Cell:
    ports: list
    defaults: dict
    body: list


@dataclass
class Instance:
    cell: str
    nets: list
    parameters: dict


def nodes(tokens):
    return [token for token in tokens if "=" not in token]


def assignments(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def subcircuits(path):
    found = {}
    body = None
    for line in spice.cell_lines(path):
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            body = []
            found[tokens[1]] = Cell(nodes(tokens[2:]), assignments(tokens[2:]), body)
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(tokens)
    return found


def instances(cell):
    found = {}
    for tokens in cell.body:
        if tokens[0][0] in "xX":
            nets = nodes(tokens[1:])
            found[tokens[0]] = Instance(nets[-1], nets[:-1], assignments(tokens[1:]))
    return found


def capacitors(cell):
    return [tokens[:4] for tokens in cell.body if tokens[0][0] in "cC"]


def femtofarads(value):
    match = re.fullmatch(r"\{([\d.]+)f\*wire\*cfac\}", value)
    return float(match[1]) if match else None


def cell_of(text, tmp_path, name):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return subcircuits(path)[name]


def phase_of(slicer):
    return slicer // THRESHOLDS


def previous(phase):
    return (phase - 1) % PHASES


def offset_names():
    return [name for name, _ in spice.offset_devices(CELLS / "slicer.sp")]


def bank_text():
    return (CELLS / "slicer_bank.sp").read_text()


def slice_text():
    return (CELLS / "rx_slice.sp").read_text()


def definitions():
    found = {}
    for cell in ("slicer", "thr_dac", "dfe_dac", "slicer_bank"):
        found.update(subcircuits(CELLS / f"{cell}.sp"))
    return found


def rewire(text, name, changes):
    """The text with some ports of one slicer instance moved onto other nets."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] == name:
            for port, net in changes.items():
                tokens[1 + SLICER_PORTS.index(port)] = net
            lines[number] = " ".join(tokens)
            return "\n".join(lines) + "\n"
    raise KeyError(name)


def drop(text, token):
    edited, count = re.subn(rf"(?<!\S){re.escape(token)}(?!\S)", "", text, count=1)
    assert count == 1, f"{token} is not in the text"
    return edited


def wiring_problems(bank):
    problems = []
    found = instances(bank)
    slicers = {name for name, instance in found.items() if instance.cell == "slicer"}
    if slicers != {f"Xs{slicer}" for slicer in range(SLICERS)}:
        problems.append(f"the bank's slicers are {sorted(slicers)}")
    for slicer in range(SLICERS):
        name = f"Xs{slicer}"
        if name not in slicers:
            continue
        phase = phase_of(slicer)
        feeding = [THRESHOLDS * previous(phase) + threshold for threshold in range(THRESHOLDS)]
        expected = {"thp": f"thp{slicer}", "thn": f"thn{slicer}", "ck": f"cko{phase}", "q": f"q{slicer}",
                    "vtap": "vtap", "tq": f"tq{slicer}", "tqb": f"tqb{slicer}"}
        for threshold, source in enumerate(feeding):
            expected[f"tp{threshold}"] = f"tq{source}"
            expected[f"tn{threshold}"] = f"tqb{source}"
        wiring = dict(zip(SLICER_PORTS, found[name].nets))
        for port, net in expected.items():
            if wiring.get(port) != net:
                problems.append(f"{name} has {port} on {wiring.get(port)}, not {net}")
    return problems


def load_problems(bank):
    problems = []
    loads = {}
    for name, plus, minus, value in capacitors(bank):
        for net, other in ((plus, minus), (minus, plus)):
            if other == "vss":
                loads.setdefault(net, []).append((name, femtofarads(value)))
    tap_nets = set()
    for instance in instances(bank).values():
        if instance.cell == "slicer":
            wiring = dict(zip(SLICER_PORTS, instance.nets))
            tap_nets |= {wiring.get(port) for port in ("tp0", "tp1", "tp2", "tn0", "tn1", "tn2", "tq", "tqb")}
    for net in sorted(tap_nets - set(loads), key=str):
        problems.append(f"tap net {net} has no load")
    for slicer in range(SLICERS):
        target = TAP_FEMTOFARADS[phase_of(slicer)]
        for net in (f"tq{slicer}", f"tqb{slicer}"):
            found = loads.get(net, [])
            if [value for _, value in found] != [target]:
                problems.append(f"{net} carries {found}, not one {target:g} fF wire load")
    return problems


def offset_problems(slicer, bank, rx_slice):
    problems = []
    names = offset_names()
    bank_instances = instances(bank)
    banks = [instance for instance in instances(rx_slice).values() if instance.cell == "slicer_bank"]
    passed = banks[0].parameters if len(banks) == 1 else {}
    for name in names:
        if slicer.defaults.get(name) != "0":
            problems.append(f"the slicer does not declare {name}=0")
    for index in range(SLICERS):
        own = {f"s{index}_{name}" for name in names}
        given = bank_instances[f"Xs{index}"].parameters if f"Xs{index}" in bank_instances else {}
        if set(given) != set(names):
            problems.append(f"Xs{index} passes {sorted(set(given) ^ set(names))} against the slicer's offsets")
        for name in names:
            outer = f"s{index}_{name}"
            if bank.defaults.get(outer) != "0":
                problems.append(f"the bank does not declare {outer}=0")
            if given.get(name, "{" + outer + "}") != "{" + outer + "}":
                problems.append(f"Xs{index} gives {name} {given[name]}, not {{{outer}}}")
            if rx_slice.defaults.get(outer) != "0":
                problems.append(f"rx_slice does not declare {outer}=0")
            if passed.get(outer) != "{" + outer + "}":
                problems.append(f"Xbank gives {outer} {passed.get(outer)}, not {{{outer}}}")
        stray = {key for key in bank.defaults if key.startswith(f"s{index}_")} - own
        if stray:
            problems.append(f"the bank declares {sorted(stray)}, which reach no slicer")
    if len(banks) != 1:
        problems.append(f"rx_slice has {len(banks)} slicer banks")
    return problems


def port_problems(path, cells):
    problems = []
    for container in subcircuits(path).values():
        for name, instance in instances(container).items():
            if instance.cell not in cells:
                continue
            ports = cells[instance.cell].ports
            if len(instance.nets) != len(ports):
                problems.append(f"{name} has {len(instance.nets)} nets for the {len(ports)} ports of {instance.cell}")
                continue
            for port, net in zip(ports, instance.nets):
                if port in ("vdd", "vss") and net != port:
                    problems.append(f"{name} has {port} on {net}")
    return problems


# tap pairs, clocks and tap bias

def test_slicers_take_the_previous_phase_in_threshold_order():
    problems = wiring_problems(subcircuits(CELLS / "slicer_bank.sp")["slicer_bank"])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("slicer", range(SLICERS))
def test_a_swapped_tap_pair_is_caught(slicer, tmp_path):
    threshold = slicer % THRESHOLDS
    source = THRESHOLDS * previous(phase_of(slicer)) + threshold
    text = rewire(bank_text(), f"Xs{slicer}", {f"tp{threshold}": f"tqb{source}", f"tn{threshold}": f"tq{source}"})
    assert wiring_problems(cell_of(text, tmp_path, "slicer_bank"))


@pytest.mark.parametrize("phase", range(PHASES))
def test_a_phase_fed_from_the_next_is_caught(phase, tmp_path):
    text = bank_text()
    later = THRESHOLDS * ((phase + 1) % PHASES)
    for threshold in range(THRESHOLDS):
        changes = {f"tp{j}": f"tq{later + j}" for j in range(THRESHOLDS)}
        changes.update({f"tn{j}": f"tqb{later + j}" for j in range(THRESHOLDS)})
        text = rewire(text, f"Xs{THRESHOLDS * phase + threshold}", changes)
    assert wiring_problems(cell_of(text, tmp_path, "slicer_bank"))


def test_taps_out_of_threshold_order_are_caught(tmp_path):
    text = rewire(bank_text(), "Xs4", {"tp0": "tq2", "tp2": "tq0", "tn0": "tqb2", "tn2": "tqb0"})
    assert wiring_problems(cell_of(text, tmp_path, "slicer_bank"))


def test_each_threshold_dac_drives_its_own_slicer():
    found = instances(subcircuits(CELLS / "slicer_bank.sp")["slicer_bank"])
    for slicer in range(SLICERS):
        dac = found[f"Xdac{slicer}"]
        assert dac.cell == "thr_dac"
        assert dac.nets == [f"c{slicer}_{bit}" for bit in range(9)] + [f"thp{slicer}", f"thn{slicer}", "vdd", "vss"]
        wiring = dict(zip(SLICER_PORTS, found[f"Xs{slicer}"].nets))
        assert (wiring["thp"], wiring["thn"]) == (f"thp{slicer}", f"thn{slicer}")


# tap-net wire loads

def test_every_tap_net_carries_its_hop():
    problems = load_problems(subcircuits(CELLS / "slicer_bank.sp")["slicer_bank"])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("edit", [("Cwtqb7 tqb7 vss {1.5f*wire*cfac}", ""),
                                  ("Cwtq3 tq3 vss {3f*wire*cfac}", "Cwtq3 tq3 vss {1.5f*wire*cfac}"),
                                  ("Cwtq9 tq9 vss", "Cwtq9 tq9 vdd")])
def test_a_missing_or_wrong_load_is_caught(edit, tmp_path):
    before, after = edit
    text = bank_text()
    assert before in text
    assert load_problems(cell_of(text.replace(before, after, 1), tmp_path, "slicer_bank"))


# mismatch parameters from rx_slice to the slicer's devices

def test_every_offset_reaches_every_slicer():
    problems = offset_problems(subcircuits(CELLS / "slicer.sp")["slicer"],
                               subcircuits(CELLS / "slicer_bank.sp")["slicer_bank"],
                               subcircuits(CELLS / "rx_slice.sp")["rx_slice"])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("where", ["bank ports", "slicer instance", "slice ports", "bank instance"])
@pytest.mark.parametrize("name", ["dvt_in_p", "dvt_tn1", "dvt_tail2_3"])
def test_a_dropped_offset_is_caught(where, name, tmp_path):
    slicer = subcircuits(CELLS / "slicer.sp")["slicer"]
    bank, rx_slice = bank_text(), slice_text()
    outer = f"s7_{name}"
    if where == "bank ports":
        bank = drop(bank, f"{outer}=0")
    elif where == "slicer instance":
        bank = drop(bank, f"{name}={{{outer}}}")
    elif where == "slice ports":
        rx_slice = drop(rx_slice, f"{outer}=0")
    else:
        rx_slice = drop(rx_slice, f"{outer}={{{outer}}}")
    assert offset_problems(slicer, cell_of(bank, tmp_path, "slicer_bank"), cell_of(rx_slice, tmp_path, "rx_slice"))


def test_an_offset_given_to_the_wrong_slicer_is_caught(tmp_path):
    bank = bank_text().replace("dvt_th_n={s5_dvt_th_n}", "dvt_th_n={s4_dvt_th_n}", 1)
    assert offset_problems(subcircuits(CELLS / "slicer.sp")["slicer"], cell_of(bank, tmp_path, "slicer_bank"),
                           subcircuits(CELLS / "rx_slice.sp")["rx_slice"])


# instance ports against their subcircuits

@pytest.mark.parametrize("cell", ["slicer_bank", "rx_slice"])
def test_instances_match_their_subcircuits(cell):
    problems = port_problems(CELLS / f"{cell}.sp", definitions())
    assert not problems, "\n".join(problems)


def test_a_short_instance_is_caught(tmp_path):
    text = bank_text().replace("thp3 thn3 vdd vss thr_dac", "thp3 vdd vss thr_dac", 1)
    path = tmp_path / "slicer_bank.sp"
    path.write_text(text)
    assert port_problems(path, definitions())


def test_the_slice_wires_one_bank_and_one_tap_dac():
    cells = definitions()
    rx_slice = subcircuits(CELLS / "rx_slice.sp")["rx_slice"]
    found = instances(rx_slice)
    banks = [name for name, instance in found.items() if instance.cell == "slicer_bank"]
    dacs = [name for name, instance in found.items() if instance.cell == "dfe_dac"]
    assert banks == ["Xbank"] and dacs == ["Xdfe"]
    assert found["Xbank"].nets == cells["slicer_bank"].ports
    assert found["Xdfe"].nets == [f"h{bit}" for bit in range(6)] + ["vtail", "vtap", "vdd", "vss"]
    bank = dict(zip(cells["slicer_bank"].ports, found["Xbank"].nets))
    dac = dict(zip(cells["dfe_dac"].ports, found["Xdfe"].nets))
    assert dac["vtap"] == bank["vtap"]
    assert [port for port in rx_slice.ports if re.fullmatch(r"h\d+", port)] == [f"h{bit}" for bit in range(6)]


# tap weight DAC

def test_tap_dac_units_are_binary_and_switched_in_bit_order():
    dac = subcircuits(CELLS / "dfe_dac.sp")["dfe_dac"]
    devices = {}
    for tokens in dac.body:
        if tokens[0][0] in "nN":
            drain, gate, source, _, _ = nodes(tokens[1:])
            devices[tokens[0]] = (drain, gate, source, int(assignments(tokens[1:])["nfin"]))
    units = sorted((fins, drain, source) for drain, gate, source, fins in devices.values() if gate == "vtail")
    assert [fins for fins, _, _ in units] == [1, 2, 4, 8, 16, 32]
    assert {source for _, _, source in units} == {"vss"}
    drains = set()
    for bit, (fins, unit, _) in enumerate(units):
        switches = [device for device in devices.values() if unit in (device[0], device[2]) and device[1] != "vtail"]
        assert len(switches) == 1, f"unit {unit} has {len(switches)} switches"
        drain, gate, source, size = switches[0]
        assert (gate, size) == (f"h{bit}", fins)
        drains.add(drain if source == unit else source)
    assert len(drains) == 1
