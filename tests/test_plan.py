import pytest

from erta.characterise.logic import sensitising_states
from erta.characterise.planning import (Bench, CellRun, Group, PlanError, State, default_sense, netlist_ports,
                                        netlist_texts, plan, starting_loads)
from erta.kit import CellInfo, Pin
from erta.liberty.function import Function, FunctionError


def cell(name, function, inputs, output="Y"):
    pins = {pin: Pin(pin, "input") for pin in inputs}
    pins[output] = Pin(output, "output", function)
    return CellInfo(name, 1.0, "", pins)


@pytest.mark.parametrize("name, function, inputs, count", [
    ("sg13g2_inv_1", "!A", ["A"], 1),
    ("sg13g2_buf_8", "A", ["A"], 1),
    ("sg13g2_o21ai_1", "!((A1+A2)*B1)", ["A1", "A2", "B1"], 5),
    ("sg13g2_xnor2_1", "!(A^B)", ["A", "B"], 4),
])
def test_state_counts(name, function, inputs, count):
    assert len(plan(cell(name, function, inputs))) == count


def test_xnor_senses_differ_by_side():
    states = plan(cell("sg13g2_xnor2_1", "!(A^B)", ["A", "B"]))
    by_side = {(state.pin, state.when): state.sense for state in states}
    assert by_side[("A", "!B")] == "negative_unate"
    assert by_side[("A", "B")] == "positive_unate"
    assert default_sense([state for state in states if state.pin == "A"]) == "non_unate"


def test_o21ai_when_and_sdf_cond():
    states = [state for state in plan(cell("sg13g2_o21ai_1", "!((A1+A2)*B1)", ["A1", "A2", "B1"])) if state.pin == "B1"]
    assert [state.when for state in states] == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert states[1].sdf_cond == "A1 == 1'b1 && A2 == 1'b0"


def test_group_writes_its_members_in_canonical_order_whatever_the_order_given():
    states = [state for state in plan(cell("sg13g2_o21ai_1", "!((A1+A2)*B1)", ["A1", "A2", "B1"])) if state.pin == "B1"]
    for order in (states, states[::-1]):
        group = Group(tuple(order))
        assert [state.when for state in group.members] == ["!A1&A2", "A1&!A2", "A1&A2"]
        assert group.when == "(!A1&A2) | (A1&!A2) | (A1&A2)"
        assert group.sdf_cond == ("(A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0) || "
                                  "(A1 == 1'b1 && A2 == 1'b1)")
        assert group.key == "B1->Y when (!A1&A2) | (A1&!A2) | (A1&A2)"
    alone = Group((states[1],))
    assert (alone.when, alone.sdf_cond, alone.key) == (states[1].when, states[1].sdf_cond, states[1].key)


def test_group_of_two_arcs_or_senses_fails():
    states = plan(cell("sg13g2_xnor2_1", "!(A^B)", ["A", "B"]))
    by_side = {(state.pin, state.when): state for state in states}
    with pytest.raises(PlanError, match="one arc, sense and edge"):
        Group((by_side[("A", "!B")], by_side[("A", "B")]))
    with pytest.raises(PlanError, match="one arc, sense and edge"):
        Group((by_side[("A", "B")], by_side[("B", "A")]))
    with pytest.raises(PlanError, match="needs a state"):
        Group(())


def test_starting_loads_cut_the_first_interval():
    assert starting_loads([1.0, 23.4, 39.0]) == pytest.approx([1.0, 3.8, 6.6, 12.2, 23.4, 39.0])
    # A load axis whose first interval is wider (sg13g2_buf_8) is cut the same way
    assert starting_loads([1.0, 187.2, 312.0])[1:4] == pytest.approx([24.275, 47.55, 94.1])


def test_probe_is_the_smallest_middle_and_largest_of_the_starting_grid():
    state = State("Y", "A", (), "negative_unate")
    slews, loads = [1.0, 2.0, 3.0, 4.0, 5.0], [10.0, 11.0, 12.0, 13.0]
    run = CellRun(None, [state], {state: Bench("A->Y", [], "combinational")}, slews, loads, middle_index=(2, 1))
    assert run.middle == (3.0, 11.0)
    assert run.probe == [(s, c) for s in (1.0, 3.0, 5.0) for c in (10.0, 11.0, 13.0)]


def test_function_forms():
    assert Function("A B")({"A": 1, "B": 1}) == 1
    assert Function("A'+B")({"A": 1, "B": 0}) == 0
    assert Function("A*B|C")({"A": 0, "B": 1, "C": 1}) == 1
    assert sensitising_states(Function("A&B"), "A", ["A", "B"]) == [({"B": 1}, "positive_unate")]


@pytest.mark.parametrize("text", ["", "A &", "(A|B", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_output_without_function_fails():
    with pytest.raises(PlanError):
        plan(cell("sg13g2_inv_1", "", ["A"]))
    with pytest.raises(PlanError):
        plan(cell("sg13g2_inv_1", "!B", ["A"]))


def test_three_state_states_and_senses():
    pins = {"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"), "Z": Pin("Z", "output", "A", "TE_B")}
    states = plan(CellInfo("sg13g2_ebufn_2", 1.0, "", pins))
    found = {(state.pin, state.timing_type, state.edge, state.when): state.sense for state in states}
    assert found == {
        ("A", "combinational", "", "!TE_B"): "positive_unate",
        ("TE_B", "three_state_enable", "fall", "!A"): "negative_unate",
        ("TE_B", "three_state_enable", "rise", "A"): "negative_unate",
        ("TE_B", "three_state_disable", "rise", "!A"): "positive_unate",
        ("TE_B", "three_state_disable", "fall", "A"): "positive_unate",
    }


def test_state_counts_of_the_kit_cells():
    from erta import corners
    from erta.kit import Kit

    kit, corner = Kit(), corners.corner("slow_1p08V_125C")
    counts = {name: len(plan(kit.cell(corner, name))) for name in ("sg13g2_mux4_1", "sg13g2_a221oi_1", "sg13g2_o21ai_1",
                                                                  "sg13g2_xnor2_1", "sg13g2_nand2_1", "sg13g2_nor2_1")}
    assert counts == {"sg13g2_mux4_1": 64, "sg13g2_a221oi_1": 21, "sg13g2_o21ai_1": 5, "sg13g2_xnor2_1": 4,
                      "sg13g2_nand2_1": 2, "sg13g2_nor2_1": 2}
    # sg13g2_ebufn_2: one combinational state, two enable and two disable states
    assert len(plan(kit.cell(corner, "sg13g2_ebufn_2"))) == 5


# Netlists as input

INVERTER = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n"


def test_ports_from_the_netlists_own_subckt_line():
    assert netlist_ports(INVERTER, "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert netlist_ports(INVERTER.replace("Y A VDD", "A Y VDD"), "sg13g2_inv_1") == ["A", "Y", "VDD", "VSS"]
    assert netlist_ports(INVERTER.replace(" VDD VSS\n", "\n+ VDD\n+ VSS\n", 1), "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert netlist_ports(INVERTER.upper().replace("SG13G2", "sg13g2"), "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]


def test_ports_of_the_kit_netlists_agree_with_the_kit():
    from erta.kit import Kit

    kit = Kit()
    for name in ("sg13g2_inv_1", "sg13g2_mux4_1", "sg13g2_ebufn_2"):
        assert netlist_ports(kit.subckt(name), name) == kit.subckt_ports(name)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt sg13g2_inv_1"),
    (INVERTER.replace("sg13g2_inv_1", "sg13g2_inv_2"), "no .subckt sg13g2_inv_1"),
    (".subckt sg13g2_inv_1\n.ends\n", "names no ports"),
    (INVERTER.replace(" VSS\n", " VSS params: w=1u\n", 1), "parameters"),
])
def test_netlist_without_a_readable_subckt_line_fails(text, message):
    with pytest.raises(PlanError, match=message):
        netlist_ports(text, "sg13g2_inv_1")


class NoKit:
    def subckt(self, name):
        return f".subckt {name} Y A VDD VSS\n.ends\n"


def test_netlist_texts_given_or_from_the_kit():
    cells = ["sg13g2_inv_1", "sg13g2_nand2_1"]
    assert netlist_texts(NoKit(), cells) == {name: NoKit().subckt(name) for name in cells}
    given = {"sg13g2_nand2_1": "* aged nand2\n", "sg13g2_inv_1": "* aged inv\n", "sg13g2_buf_8": "* unused\n"}
    assert netlist_texts(NoKit(), cells, given) == {"sg13g2_inv_1": "* aged inv\n", "sg13g2_nand2_1": "* aged nand2\n"}


def test_netlist_texts_missing_a_cell_fails():
    with pytest.raises(PlanError, match="no netlist given for sg13g2_nand2_1"):
        netlist_texts(NoKit(), ["sg13g2_inv_1", "sg13g2_nand2_1"], {"sg13g2_inv_1": INVERTER})
