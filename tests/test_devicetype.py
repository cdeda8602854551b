import pytest

from erta.ageing import devicetype
from erta import corners
from erta.ageing.devicetype import (AGED, CASE_FILES, CORNER, SIDES, STEADY, Case, Derate, aged_netlists, judge, measure,
                                    read_case)
from erta.checks import CheckError
from erta.kit import Kit

PBTI_OFF, NBTI_OFF = CASE_FILES
JUST = 1e-6


def derates(rise, fall, case=PBTI_OFF):
    """Every side of one case at the given derates, the other case passing."""
    found = []
    for each in CASE_FILES:
        values = {"rise": rise, "fall": fall} if each is case else {each.steady: 1.0, each.aged: 1.1}
        found += [Derate(each.name, side, edge, 1.0, values[edge]) for side in SIDES for edge in ("rise", "fall")]
    return found


def values(case, steady, aged):
    return derates(**{case.steady: steady, case.aged: aged}, case=case)


# Steady edge within 0.005 of 1

@pytest.mark.parametrize("case", CASE_FILES, ids=lambda case: case.name)
@pytest.mark.parametrize("steady, passes", [
    (1 + STEADY - JUST, True), (1 + STEADY + JUST, False),
    (1 - STEADY + JUST, True), (1 - STEADY - JUST, False),
])
def test_steady_edge_just_inside_and_past_its_limit(case, steady, passes):
    misses = judge(values(case, steady, 1.1))
    assert (not misses) == passes, misses
    if not passes:
        assert len(misses) == len(SIDES)
        assert all(f"with {case.off.upper()} off: {case.steady} derate" in miss for miss in misses)


# Aged edge above 1.02

@pytest.mark.parametrize("case", CASE_FILES, ids=lambda case: case.name)
@pytest.mark.parametrize("aged, passes", [(AGED + JUST, True), (AGED, False), (AGED - JUST, False)])
def test_aged_edge_just_above_and_at_its_limit(case, aged, passes):
    misses = judge(values(case, 1.0, aged))
    assert (not misses) == passes, misses
    if not passes:
        assert all(f"{case.aged} derate" in miss and f"not above {AGED:g}" in miss for miss in misses)


def test_one_side_past_the_limit_is_named():
    found = values(PBTI_OFF, 1.0, 1.1)
    found[2] = Derate("pbti_off", SIDES[1], "rise", 1.0, 1.01)
    assert judge(found) == [f"sg13g2_o21ai_1 B1->Y when {SIDES[1]} with PBTI off: rise derate 1.01000, not above 1.02"]


def test_a_shift_on_the_wrong_device_type_swaps_the_edges():
    for case in CASE_FILES:
        assert len(judge(values(case, 1.1, 1.0))) == 2 * len(SIDES)


def test_a_steady_derate_below_one_is_reported_not_refused():
    assert judge(values(PBTI_OFF, 0.9984, 1.14)) == []


# Figures it cannot judge

@pytest.mark.parametrize("fresh, aged", [(1.0, float("nan")), (0.0, 1.0), (1.0, -1.0), (None, 1.0),
                                         (1.0, float("inf"))])
def test_garbled_delay_fails(fresh, aged):
    found = derates(1.1, 1.0)
    found[0] = Derate(found[0].case, found[0].side, found[0].edge, fresh, aged)
    with pytest.raises(CheckError, match="must be positive and finite"):
        judge(found)


def test_missing_derate_fails():
    with pytest.raises(CheckError, match="no derate for nbti_off when A1&A2 fall"):
        judge(derates(1.1, 1.0)[:-1])
    with pytest.raises(CheckError, match="no derate for"):
        judge([])


def test_unknown_case_fails():
    with pytest.raises(CheckError, match="no such case"):
        judge(derates(1.1, 1.0) + [Derate("nokit", SIDES[0], "rise", 1.0, 1.0)])


# Ageing files

def test_case_files_switch_off_their_own_mechanism():
    for case in CASE_FILES:
        parameters = read_case(case)
        assert getattr(parameters, case.off).dvmax == 0


@pytest.mark.parametrize("old, new, message", [
    ("[pbti]\ndvmax = 0\n", "[pbti]\ndvmax = 1e-9\n", "needs PBTI dvmax at 0"),
    ("[nbti]\ndvmax = 0.1\n", "[nbti]\ndvmax = 0\n", "and NBTI dvmax above 0"),
    ("[nbti]\ndvmax = 0.1\n", "[nbti]\ndvmax = \"0.1\"\n", "not a finite number"),
    ("ages = [\"10y\"]", "ages = [10y]", "not valid TOML"),
    ("temperature = 125", "temperature = 25", "stand for 25 C, but slow_1p08V_125C is at 125 C"),
])
def test_garbled_ageing_file_fails(tmp_path, old, new, message):
    text = PBTI_OFF.path.read_text()
    assert old in text
    path = tmp_path / "pbti_off.toml"
    path.write_text(text.replace(old, new, 1))
    case = Case(PBTI_OFF.name, PBTI_OFF.off, path)
    with pytest.raises(CheckError, match=message):
        aged_netlists(Kit(), corners.corner(CORNER), tmp_path, 1, (case, NBTI_OFF))
    assert not (tmp_path / "run").exists()


def test_the_other_mechanisms_file_fails():
    with pytest.raises(CheckError, match="needs PBTI dvmax at 0"):
        read_case(Case(PBTI_OFF.name, PBTI_OFF.off, NBTI_OFF.path))


def test_missing_ageing_file_cannot_run(capsys, tmp_path):
    assert devicetype.main(["--build", str(tmp_path), "--nbti-off", str(tmp_path / "nokit.toml")]) == 2
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "fresh").exists()


def test_largest_age_where_10y_is_not_listed(tmp_path):
    path = tmp_path / "pbti_off.toml"
    path.write_text(PBTI_OFF.path.read_text().replace("ages = [\"10y\"]", "ages = [\"1y\", \"3e8s\", \"3y\"]"))
    assert devicetype.chosen_age(read_case(Case(PBTI_OFF.name, PBTI_OFF.off, path))) == "3e8s"


# One real run at the named point

def test_correct_netlist_passes_at_the_named_point(tmp_path):
    result = measure(tmp_path, workers=2, log=lambda line: None)
    assert result.misses == []
    assert len(result.derates) == 2 * len(SIDES) * len(CASE_FILES)
    for case in CASE_FILES:
        assert result.age[case.name] == "10y"
        assert result.netlists[case.name].is_file()
        assert "Vaged_" in result.netlists[case.name].read_text()
