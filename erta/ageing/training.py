"""The training pairs of a corner: the places whose aged netlists train the derate fit, and their shift pairs."""

import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .fit import FitError, ShiftPair, age_pair, training_design
from .parameters import AgeingError, seconds

TITLE = "# Training pairs of the derate fit, written by erta age --training; do not edit."
PREFIX = "train"


class TrainingError(AgeingError):
    pass


@dataclass(frozen=True)
class Training:
    corner: str
    ages: tuple
    # (place label, ShiftPair): an asked age where its pair is a design pair, else trainN
    places: tuple

    @property
    def pairs(self):
        return tuple(pair for _, pair in self.places)


def design_file(build, corner):
    return Path(build) / "training" / f"{corner}.toml"


def plan(corner, ages, parameters):
    """The Training of the design pairs that span ages. A design pair equal to an asked age's pair keeps that
    age's label, so its aged netlist serves both."""
    ages = tuple(dict.fromkeys(ages))
    if not ages:
        raise TrainingError("no ages to train for")
    try:
        asked = {label: age_pair(parameters, label) for label in ages}
        design = training_design(asked.values())
    except FitError as error:
        raise TrainingError(str(error)) from None
    places = []
    for number, pair in enumerate(design, 1):
        same = [label for label, found in asked.items() if found == pair]
        places.append((same[0] if same else f"{PREFIX}{number}", pair))
    return Training(corner, ages, tuple(places))


def text(training):
    lines = [TITLE, f"corner = {json.dumps(training.corner)}", f"ages = {json.dumps(list(training.ages))}", ""]
    for label, pair in training.places:
        lines += ["[[pair]]", f"place = {json.dumps(label)}", f"nbti = {pair.nbti!r}", f"pbti = {pair.pbti!r}",
                  f"# {pair} (NBTI, PBTI)", ""]
    return "\n".join(lines)


def write(training, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(training))
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"{path}: no training pairs (erta age --training writes them)")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TrainingError(f"{path}: {error}") from None
    unknown = sorted(set(table) - {"corner", "ages", "pair"})
    if unknown:
        raise TrainingError(f"{path}: unknown key {', '.join(unknown)}")
    corner, ages, entries = table.get("corner"), table.get("ages"), table.get("pair")
    if not isinstance(corner, str) or not isinstance(ages, list) or not ages \
            or not all(isinstance(age, str) for age in ages):
        raise TrainingError(f"{path}: needs a corner and a list of ages")
    for age in ages:
        seconds(age)
    if not isinstance(entries, list) or not entries:
        raise TrainingError(f"{path}: no [[pair]]")
    places = []
    for number, entry in enumerate(entries, 1):
        if set(entry) != {"place", "nbti", "pbti"} or not isinstance(entry["place"], str) or not entry["place"]:
            raise TrainingError(f"{path}: pair {number} needs place, nbti and pbti and nothing else")
        try:
            places.append((entry["place"], ShiftPair(entry["nbti"], entry["pbti"])))
        except FitError as error:
            raise TrainingError(f"{path}: pair {number}: {error}") from None
    labels = [label for label, _ in places]
    if len(set(labels)) != len(labels):
        raise TrainingError(f"{path}: a place is named twice")
    if len({pair for _, pair in places}) != len(places):
        raise TrainingError(f"{path}: a pair is given twice")
    return Training(corner, tuple(ages), tuple(places))
