import pytest

from erta.characterise import groups
from erta.characterise.planning import Bench, CellRun, Group, State, plan
from erta.kit import CellInfo, Pin

SLEWS = [1e-11, 1e-10, 1e-9]
LOADS = [1e-15, 1e-14, 1e-13]
INFO = CellInfo("erta_oai", 1.0, "", {"A1": Pin("A1", "input"), "A2": Pin("A2", "input"), "B1": Pin("B1", "input"),
                                      "Y": Pin("Y", "output", "!((A1+A2)&B1)")})
STATES = plan(INFO)
B1 = [state for state in STATES if state.pin == "B1"]


def results(delay, points=None):
    points = points or [(s, c) for s in SLEWS for c in LOADS]
    return {point: {"delay_rise": delay, "delay_fall": delay, "slew_rise": 50e-12, "slew_fall": 50e-12}
            for point in points}


def probes(*corners):
    """One probe a corner: {state: delay} for the states named, the rest far apart."""
    found = []
    for delays in corners:
        table = {state: results(1e-9 + number * 1e-10) for number, state in enumerate(STATES)}
        table.update({state: results(delay) for state, delay in delays.items()})
        found.append((table, [(s, c) for s in SLEWS for c in LOADS]))
    return found


# Agreement

@pytest.mark.parametrize("first, second, together", [
    (1e-9, 1.0099e-9, True),     # 1% of the slower
    (1e-9, 1.0102e-9, False),
    (100e-12, 101.9e-12, True),  # 2 ps is more than 1% of 100 ps
    (100e-12, 102.1e-12, False),
])
def test_states_group_within_one_percent_or_two_ps(first, second, together):
    for a, b in ((first, second), (second, first)):
        formed = groups.form(STATES, probes({B1[0]: a, B1[1]: b}))
        shared = [group for group in formed if len(group.members) > 1]
        assert (shared == [Group((B1[0], B1[1]))]) == together


def test_states_must_agree_at_every_corner_in_either_order():
    agree, apart = {B1[0]: 1e-9, B1[1]: 1e-9}, {B1[0]: 1e-9, B1[1]: 1.1e-9}
    for corners in ((agree, apart), (apart, agree)):
        assert all(len(group.members) == 1 for group in groups.form(STATES, probes(*corners)))
    assert Group((B1[0], B1[1])) in groups.form(STATES, probes(agree, agree))


def test_every_member_must_agree_with_every_other():
    # B1[1] sits within the bound of both others, which are not within it of each other
    formed = groups.form(STATES, probes({B1[0]: 1e-9, B1[1]: 1.008e-9, B1[2]: 1.016e-9}))
    assert Group((B1[0], B1[1])) in formed and Group((B1[2],)) in formed


def test_states_of_other_arcs_or_senses_never_share():
    xnor = CellInfo("erta_xnor", 1.0, "", {"A": Pin("A", "input"), "B": Pin("B", "input"),
                                           "Y": Pin("Y", "output", "!(A^B)")})
    states = plan(xnor)
    probe = [({state: results(1e-9) for state in states}, [(SLEWS[0], LOADS[0])])]
    assert all(len(group.members) == 1 for group in groups.form(states, probe))


def test_spread_of_a_missing_point_fails():
    with pytest.raises(KeyError):
        groups.spread(results(1e-9, [(SLEWS[0], LOADS[0])]), results(1e-9), [(SLEWS[1], LOADS[0])],
                      ("delay_rise",))


# The settled file

def test_settled_file_reads_back_the_groups(tmp_path):
    group = Group((B1[2], B1[0]))
    path = tmp_path / "groups.toml"
    path.write_text(groups.text([("erta_oai", [(group, 0.42)])], ["slow_1p08V_125C"], "erta groups ...") + "\n")
    assert "largest spread over the probe: 0.42" in path.read_text()
    settled = groups.read(path)
    assert settled == {"erta_oai": [[B1[0].key, B1[2].key]]}
    found = groups.settled_groups("erta_oai", STATES, settled)
    assert group in found and len(found) == len(STATES) - 1
    assert {state for entry in found for state in entry.members} == set(STATES)


def test_missing_file_settles_nothing_and_a_garbled_one_fails(tmp_path):
    assert groups.read(tmp_path / "none.toml") == {}
    path = tmp_path / "groups.toml"
    path.write_text("[[group]\ncell = ")
    with pytest.raises(groups.GroupError):
        groups.read(path)
    path.write_text('[[group]]\ncell = "erta_oai"\nstates = ["B1->Y when A1&A2"]\n')
    with pytest.raises(groups.GroupError, match="two or more state keys"):
        groups.read(path)


def test_settled_groups_refuse_unknown_repeated_or_mixed_states():
    with pytest.raises(groups.GroupError, match="which the plan has not"):
        groups.settled_groups("erta_oai", STATES, {"erta_oai": [[B1[0].key, "B1->Y when !A1&!A2"]]})
    with pytest.raises(groups.GroupError, match="stands in two settled groups"):
        groups.settled_groups("erta_oai", STATES, {"erta_oai": [[B1[0].key, B1[1].key], [B1[1].key, B1[2].key]]})
    a1 = next(state for state in STATES if state.pin == "A1")
    with pytest.raises(groups.GroupError, match="one arc, sense and edge"):
        groups.settled_groups("erta_oai", STATES, {"erta_oai": [[B1[0].key, a1.key]]})


# Each run's probe

def probed_run(delays):
    run = CellRun(INFO, list(STATES), {state: Bench(state.key, [], "combinational") for state in STATES},
                  list(SLEWS), list(LOADS), middle_index=(1, 1))
    for number, state in enumerate(STATES):
        run.benches[state].results = results(delays.get(state, 1e-9 + number * 1e-10), run.probe)
    run.groups = groups.settled_groups(INFO.name, STATES, {INFO.name: [[state.key for state in B1]]})
    return run


def test_member_past_the_bound_stops_the_run_naming_its_group():
    run = probed_run({B1[0]: 1e-9, B1[1]: 1.005e-9, B1[2]: 1.0102e-9})
    groups.check(run)
    assert "side states of the group B1->Y when (!A1&A2) | (A1&!A2) | (A1&A2) differ by 1.01 times" in run.error
    assert B1[0].key in run.error and B1[2].key in run.error
    run = probed_run({B1[0]: 1e-9, B1[1]: 1.005e-9, B1[2]: 1.0099e-9})
    groups.check(run)
    assert run.error == "" and run.spreads[run.groups[-1].key] == pytest.approx(9.9 / 10.099, rel=1e-3)


def test_slowest_member_writes_the_group_in_either_order():
    for delays in ({B1[0]: 1e-9, B1[1]: 1.005e-9, B1[2]: 1.002e-9}, {B1[0]: 1.005e-9, B1[1]: 1e-9, B1[2]: 1.002e-9}):
        run = probed_run(delays)
        groups.check(run)
        run.tables = groups.tables(run)
        slowest = max(B1, key=lambda state: delays[state])
        # One group holds the arc, so its default is written alone, from the slowest member
        table = next(table for table in run.tables if table.arc[1] == "B1")
        assert table.group is None and table.states == (slowest,)


def test_arc_of_one_group_writes_its_default_alone():
    run = probed_run({})
    run.tables = groups.tables(run)
    labels = [table.label for table in run.tables]
    assert labels == ["A1->Y combinational", "A2->Y combinational", "B1->Y combinational"]
    assert len(run.tables[2].states) == 1


def test_probe_stops_a_cell_whose_settled_groups_do_not_fit_its_plan():
    class NoPool:
        def map(self, function, jobs, progress=None):
            raise AssertionError("nothing may run")

    run = probed_run({})
    session = type("Session", (), {"log": staticmethod(lambda *text: None), "cache": None, "corner": None})()
    groups.probe([run], session, {INFO.name: [["B1->Y when !A1&!A2", B1[0].key]]})
    assert "which the plan has not" in run.error


@pytest.mark.parametrize("delays", [(1e-9, 1.004e-9, 1.0102e-9), (1.0102e-9, 1.004e-9, 1e-9)])
def test_check_finds_the_widest_pair_wherever_it_stands(delays):
    run = probed_run(dict(zip(B1, delays)))
    groups.check(run)
    assert "differ by 1.01 times" in run.error
    assert B1[0].key in run.error and B1[2].key in run.error and B1[1].key + " and" not in run.error


def test_settled_file_naming_a_state_twice_or_an_unknown_key_fails(tmp_path):
    path = tmp_path / "groups.toml"
    path.write_text(f'[[group]]\ncell = "erta_oai"\nstates = ["{B1[0].key}", "{B1[0].key}"]\n')
    with pytest.raises(groups.GroupError, match="names a state twice"):
        groups.read(path)
    path.write_text(f'[[groups]]\ncell = "erta_oai"\nstates = ["{B1[0].key}", "{B1[1].key}"]\n')
    with pytest.raises(groups.GroupError, match="unknown key groups"):
        groups.read(path)


@pytest.mark.parametrize("delays", [(1e-9, 1.002e-9, 1.006e-9), (1.006e-9, 1.002e-9, 1e-9)])
def test_largest_spread_is_the_widest_pair_in_either_order(delays):
    probe = probes(dict(zip(B1, delays)))
    assert groups.largest_spread(Group(tuple(B1)), probe) == pytest.approx(6e-12 / 1.006e-11, rel=1e-6)


def test_summary_names_the_slowest_member_of_every_shared_group():
    run = probed_run({B1[0]: 1e-9, B1[1]: 1.005e-9, B1[2]: 1.002e-9})
    groups.check(run)
    run.tables = groups.tables(run)
    shared = run.summary()["groups"]
    assert [(entry["arc"], entry["slowest"]) for entry in shared] == [("B1->Y", B1[1].key)]
    # One group holds the whole arc, so the default stands for all three states
    assert run.tables[-1].weights == (3,)


# Settling over fresh corners and aged places

class FormulaPoolClass:
    """Stands in for the worker pool: every state agrees on the fresh netlist, and on a netlist that holds
    SLOWER one state of B1 to Y is 5% slower."""
    SLOWER = "* erta test: slower aged state"

    def __init__(self, folder, workers, spiceinit, environment):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, jobs, progress=None):
        if jobs == [None]:
            return ["test ngspice"]
        found = []
        for job in jobs:
            slower = 1.05 if self.SLOWER in "\n".join(job.deck) and "B1->Y when A1&A2" in job.name else 1.0
            found.append([{"delay_rise": 1e-10 * slower, "delay_fall": 1e-10 * slower, "slew_rise": 1e-10,
                           "slew_fall": 1e-10} for _ in job.points])
        return found


def aged_build(tmp_path, kit, marked):
    folder = tmp_path / "netlist" / "slow_1p08V_125C_10y"
    folder.mkdir(parents=True)
    header = FormulaPoolClass.SLOWER if marked else "* erta test: aged netlist"
    (folder / "sg13g2_o21ai_1.sp").write_text(header + "\n*\n" + kit.subckt("sg13g2_o21ai_1"))
    return tmp_path


@pytest.mark.parametrize("marked, together", [(False, 3), (True, 2)])
def test_an_aged_place_can_split_a_group_that_the_fresh_corner_forms(tmp_path, marked, together):
    from erta.characterise.run import settle
    from erta.kit import Kit

    kit = Kit()
    build = aged_build(tmp_path, kit, marked)
    found, places = settle(["slow_1p08V_125C"], ["sg13g2_o21ai_1"], build, 1, kit, log=lambda *text: None,
                           pool_class=FormulaPoolClass, ages=["10y"], aged_corners=["slow_1p08V_125C"])
    assert places == ["slow_1p08V_125C", "slow_1p08V_125C_10y"]
    b1 = [group for group, _ in found[0][1] if group.key.startswith("B1->Y")]
    assert max(len(group.members) for group in b1) == together


def test_settling_over_an_age_without_its_aged_netlist_fails(tmp_path):
    from erta.characterise.run import AgedNetlistError, settle
    from erta.kit import Kit

    with pytest.raises(AgedNetlistError, match="make age writes it"):
        settle(["slow_1p08V_125C"], ["sg13g2_o21ai_1"], tmp_path, 1, Kit(), log=lambda *text: None,
               pool_class=FormulaPoolClass, ages=["10y"], aged_corners=["slow_1p08V_125C"])
