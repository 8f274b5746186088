import os
import re

import pytest

from megamotioncolumn import gates

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = ["CLK", "EN", "OUT0", "OUT1", "DONE"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def convert(name, ports=PORTS):
    return gates.convert(read(name), ports, "pulse_gates", read("gates_cells.spice"), read("gates_cells.lef"))


def elements(text):
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: line.split()[1:] for line in joined.splitlines()
            if line and line[0] not in "*." and not line.startswith("+")}


# a netlist in the flow's form

def test_ports_come_in_the_given_order_then_the_supplies():
    text, _ = convert("gates_pulse.v")
    header = re.sub(r"\n\+", " ", text).splitlines()[1].split()
    assert header == [".subckt", "pulse_gates", *PORTS, "VDD", "VSS"]
    assert text.rstrip().endswith(".ends pulse_gates")


def test_pins_follow_the_kit_order_with_supplies_last():
    text, cells = convert("gates_pulse.v")
    found = elements(text)
    assert cells == 6
    assert found["xcount_0___DFF_PN0_"] == ["OUT0", "CLK", "_01_", "EN", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert found["x_02_"] == ["_01_", "OUT0", "VDD", "VSS", "sg13g2_inv_1"]
    assert found["x_03_"] == ["OUT1", "OUT0", "high", "VDD", "VSS", "sg13g2_nand2_1"]
    assert found["xtie_1"] == ["high", "VDD", "VSS", "sg13g2_tiehi"]


def test_constants_open_outputs_and_fill_cells():
    found = elements(convert("gates_pulse.v")[0])
    assert found["xspare"][1:] == ["VSS", "VDD", "VSS", "sg13g2_buf_1"]
    assert found["xspare"][0] not in ("VDD", "VSS", *PORTS)
    assert found["xFILLER_0_1"] == ["VDD", "VSS", "sg13g2_fill_1"]


def test_a_port_tied_to_a_constant_gets_a_zero_volt_source():
    found = elements(convert("gates_pulse.v")[0])
    ties = [words for name, words in found.items() if name.lower().startswith("v")]
    assert ties == [["DONE", "VSS", "0"]]


def test_node_names_are_plain_and_unique_without_case():
    text, _ = convert("gates_pulse.v")
    nodes = {word for words in elements(text).values() for word in words[:-1]}
    assert all(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|0", node) for node in nodes)
    assert len({node.lower() for node in nodes}) == len(nodes)


# what the converter refuses

# Each faulty netlist is gates_pulse.v with one edit.
FAULTS = {
    "unknown cell": ("sg13g2_inv_1 _02_", "sg13g2_inv_9 _02_", "no subcircuit"),
    "open input": (".B(high)", ".B()", "unconnected"),
    "missing input": (" (.B(high),\n    .A(", " (.A(", "unconnected"),
    "undriven": (" sg13g2_tiehi tie_1 (.L_HI(high));\n", "", "no driver"),
    "two drivers": (".Y(_01_));", ".Y(high));", "more than once"),
    "garbled": (" assign DONE = 1'b0;", " always @(posedge CLK) done <= 1'b0;", "cannot read"),
    "positional": ("sg13g2_inv_1 _02_ (.A(\\count[0] ),\n    .Y(_01_));", "sg13g2_inv_1 _02_ (_01_, \\count[0] );",
                   "by position"),
    "whole bus": (".B(high)", ".B(OUT)", "whole bus"),
    "no driver on an output": (" assign DONE = 1'b0;\n", "", "DONE has no driver"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_faulty_netlists_are_refused(fault):
    old, new, message = FAULTS[fault]
    text = read("gates_pulse.v")
    assert text.count(old) == 1
    with pytest.raises(gates.GatesError, match=message):
        gates.convert(text.replace(old, new), PORTS, "pulse_gates", read("gates_cells.spice"),
                      read("gates_cells.lef"))


def test_ports_other_than_the_subcircuits_are_refused():
    with pytest.raises(gates.GatesError, match="ports differ"):
        convert("gates_pulse.v", PORTS[:-1] + ["READY"])


def test_a_second_module_is_refused():
    text = read("gates_pulse.v")
    with pytest.raises(gates.GatesError, match="one flat module"):
        gates.convert(text + text.replace("module pulse", "module other"), PORTS, "pulse_gates",
                      read("gates_cells.spice"), read("gates_cells.lef"))


# the sequencer's ports

def test_sequencer_ports_match_the_rtl_stand_in():
    with open(os.path.join(ROOT, "cells", "sequencer.spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    header = next(line for line in text.splitlines() if line.startswith(".subckt sequencer "))
    assert header.split()[2:] == gates.SEQUENCER_PORTS + ["VDDD"]
