"""The derate fit's training pairs: the design file, its aged netlists, and the grid they refine."""

import numpy as np
import pytest

from erta.ageing import training
from erta.ageing.fit import ShiftPair, age_pair
from erta.ageing.parameters import load
from erta.characterise import refinement

from test_refinement import LOADS, SLEWS, STATE, session
from test_shared_grid import AGED, FRESH, StepPool, cell_run

PARAMETERS = load()


def test_design_keeps_the_label_of_an_age_whose_pair_it_holds():
    design = training.plan("slow_1p08V_125C", ["1y", "3y", "10y"], PARAMETERS)
    labels = [label for label, _ in design.places]
    assert labels == ["train1", "train2", "10y", "train4", "train5", "train6"]
    assert dict(design.places)["10y"] == age_pair(PARAMETERS, "10y")
    for age in ("1y", "3y"):
        assert age_pair(PARAMETERS, age) not in design.pairs


def test_design_file_reads_back(tmp_path):
    design = training.plan("slow_1p08V_125C", ["1y", "10y"], PARAMETERS)
    path = training.write(design, training.design_file(tmp_path, "slow_1p08V_125C"))
    assert path == tmp_path / "training" / "slow_1p08V_125C.toml"
    assert training.read(path) == design


@pytest.mark.parametrize("old, new, message", [
    ('place = "train1"', 'place = "train2"', "named twice"),
    ("nbti = 0.0\n", "nbti = -0.001\n", "negative"),
    ('corner = "slow_1p08V_125C"', "", "needs a corner"),
    ("[[pair]]", "[[pairs]]", "unknown key"),
    ('place = "train1"', 'place = "train1"\nextra = 1', "nothing else"),
    ("ages = [", "ages = [\"1x\", ", "age"),
])
def test_garbled_design_file_fails(tmp_path, old, new, message):
    path = training.write(training.plan("slow_1p08V_125C", ["1y", "10y"], PARAMETERS), tmp_path / "design.toml")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(Exception, match=message):
        training.read(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(training.TrainingError, match="erta age --training writes them"):
        training.read(tmp_path / "slow_1p08V_125C.toml")


def test_ages_with_no_pbti_shift_cannot_be_trained():
    with pytest.raises(training.TrainingError, match="PBTI"):
        training.plan("slow_1p08V_125C", ["0y"], PARAMETERS)


# The common grid refined for the scaled tables (DR10)

def family(derate):
    """A fresh run and six training runs whose aged values are the fresh ones times derate(point, pair)."""
    fresh = cell_run(FRESH)
    design = training.plan("slow_1p08V_125C", ["1y", "10y"], PARAMETERS)
    runs = [fresh]
    formulas = {"* fresh": linear_fresh}
    for number, (label, pair) in enumerate(design.places):
        deck = [f"* aged {number}", ".end"]
        run = cell_run(deck, fresh)
        run.age, run.pair = label, pair
        runs.append(run)
        formulas[deck[0]] = lambda point, pair=pair: {measure: value * derate(point, pair)
                                                        for measure, value in linear_fresh(point).items()}
    steps = {deck: {"rise": 3e-12, "fall": 4e-12} for deck in formulas}
    return runs, StepPool(steps, formulas)


def linear_fresh(point):
    slew, load = point
    return {measure: 2e-11 + 0.5 * slew + 3e3 * load for measure in STATE.measures}


def grids(run):
    return [(table.slews, table.loads) for table in run.tables]


def test_training_runs_whose_ratio_reads_exactly_keep_the_grid(tmp_path):
    runs, pool = family(lambda point, pair: 1 + 2.0 * pair.nbti + 1.0 * pair.pbti)
    refinement.refine(runs, session(tmp_path, pool))
    assert grids(runs[0]) == [(SLEWS, LOADS)]
    assert refinement.ratio_misses(runs) == {}


def test_a_ratio_that_bends_between_points_splits_the_common_grid(tmp_path):
    # The derate bends along the slew axis, so the scaled table read between points misses the simulated
    # ratio by more than 0.004 while fresh and aged tables each stay within their own bound.
    def bent(point, pair):
        slew, _ = point
        return 1 + 0.45 * pair.nbti * (slew / 2e-10) ** 4
    runs, pool = family(bent)
    alone = family(bent)
    refinement.refine(alone[0][:6], session(tmp_path / "alone", alone[1]))
    assert grids(alone[0][0]) == [(SLEWS, LOADS)]
    refinement.refine(runs, session(tmp_path, pool))
    slews, loads = grids(runs[0])[0]
    assert len(slews) > len(SLEWS) and loads == LOADS
    assert all(grids(run) == grids(runs[0]) for run in runs)


@pytest.mark.parametrize("trigger, split", [(0.0041, False), (0.0039, True)])
def test_ratio_trigger_just_past_either_way(tmp_path, trigger, split, monkeypatch):
    # A derate that is linear in slew at each pair except one centre value: the read misses the simulated ratio
    # there by 0.004 of a ratio, the trigger.
    def stepped(point, pair):
        slew, load = point
        middle = (SLEWS[0] + SLEWS[1]) / 2, (LOADS[0] + LOADS[1]) / 2
        return 1 + 10 * pair.nbti + (0.004 * 1.0 if (slew, load) == middle else 0.0)
    runs, pool = family(stepped)
    refinement.simulate(runs, [item for run in runs for item in refinement.wanted_points(run)], session(tmp_path, pool))
    monkeypatch.setattr(refinement, "RATIO_TRIGGER", trigger)
    found = refinement.ratio_misses(runs)
    assert (found == {0: [(0, 0)]}) == split, found
