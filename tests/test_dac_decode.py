# ----------------------------------------------------------------------------
# test_dac_decode.py: thermometer switch tree of the DAC netlist
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

DAC = Path(__file__).resolve().parents[1] / "spice" / "dac.sp"


def devices():
    """Unit sources (unit: drain node) and PMOS switches (drain, gate, source)."""
    units, switches = {}, []
    for line in DAC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("N"):
            continue
        if re.fullmatch(r"Nu\d+", words[0]):
            assert words[2] == "pbias"
            units[int(words[0][2:])] = words[1]
        elif words[0].startswith("Ns"):
            switches.append((words[1], words[2], words[3]))
    return units, switches


def units_on(code, units, switches):
    """Units with a path of conducting switches to vctl (a switch conducts when its code bit is 1)."""
    links = {}
    for drain, gate, source in switches:
        bit = int(re.fullmatch(r"codeb(\d)", gate).group(1))
        if code >> bit & 1:
            links.setdefault(drain, set()).add(source)
            links.setdefault(source, set()).add(drain)
    reached, todo = {"vctl"}, ["vctl"]
    while todo:
        for node in links.get(todo.pop(), ()):
            if node not in reached:
                reached.add(node)
                todo.append(node)
    return sorted(unit for unit, node in units.items() if node in reached)


def test_fifteen_units_and_thirty_two_switches():
    units, switches = devices()
    assert sorted(units) == list(range(1, 16))
    assert len(switches) == 32


@pytest.mark.parametrize("code", range(16))
def test_code_turns_on_exactly_units_one_to_code(code):
    units, switches = devices()
    assert units_on(code, units, switches) == list(range(1, code + 1))


def test_a_swapped_gate_is_caught():
    units, switches = devices()
    broken = [(drain, "codeb2" if gate == "codeb1" else gate, source) for drain, gate, source in switches]
    assert any(units_on(code, units, broken) != list(range(1, code + 1)) for code in range(16))
