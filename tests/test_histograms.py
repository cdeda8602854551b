import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from erta.reports import histograms
from erta.reports.histograms import ArcItem, ReportError, bin_counts, build, collect, summarise

CASES = Path(__file__).parent / "cases" / "reports"
CORNER = "slow_1p08V_125C"
ERRORS = [-3.5, -1.0, 0.0, 0.25, 0.5, 2.0, 2.0, 7.75, -0.5, 12.0]


def signoff_folder(tmp_path, csv_text=None, report=None):
    """A sign-off out folder and configuration made from the case files, with optional replacements."""
    folder = tmp_path / "signoff" / "case"
    (folder / "models").mkdir(parents=True)
    target = folder / "models" / f"reference.{CORNER}.csv"
    if csv_text is None:
        shutil.copy(CASES / target.name, target)
    else:
        target.write_text(csv_text)
    if report is None:
        shutil.copy(CASES / "report.json", folder / "report.json")
    else:
        (folder / "report.json").write_text(json.dumps(report))
    config = tmp_path / "case.toml"
    config.write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{CASES / "case.lib"}"]\n')
    return folder, config


def case_csv(**replace):
    text = (CASES / f"reference.{CORNER}.csv").read_text()
    for old, new in replace.items():
        assert old in text, old
        text = text.replace(old, new, 1)
    return text


def case_report():
    return json.loads((CASES / "report.json").read_text())


# Binning and figures

def test_binning_does_not_depend_on_order():
    results = []
    for order in (ERRORS, ERRORS[::-1], sorted(ERRORS), sorted(ERRORS, key=abs)):
        edges, counts = bin_counts(order, 1.0)
        summary = summarise(order)
        results.append((edges.tolist(), counts.tolist(), (summary.count, summary.median, summary.p90, summary.worst)))
    assert all(result == results[0] for result in results)

    edges, counts, _ = results[0]
    summary = summarise(ERRORS)
    assert edges[0] == -4 and edges[-1] == 13
    filled = {edges[index]: count for index, count in enumerate(counts) if count}
    assert filled == {-4: 1, -1: 2, 0: 3, 2: 2, 7: 1, 12: 1}
    assert summary.count == 10
    assert summary.median == pytest.approx(1.5)
    assert summary.p90 == pytest.approx(8.175)
    assert summary.worst == 12.0


def test_value_on_an_edge_goes_to_the_bin_above():
    edges, counts = bin_counts([1.0], 1.0)
    assert edges.tolist() == [1.0, 2.0] and counts.tolist() == [1]

    edges, counts = bin_counts([-2.0, 0.5, 1.0, 1.5], 0.5)
    assert edges[0] == -2.0
    assert counts[0] == 1
    assert dict(zip(edges.tolist(), counts.tolist()))[1.0] == 1

    _, counts = bin_counts([1.0], 1.0, edges=[0.0, 1.0, 2.0])
    assert counts.tolist() == [0, 1]
    with pytest.raises(ReportError, match="outside"):
        bin_counts([2.0], 1.0, edges=[0.0, 1.0, 2.0])


def test_bin_width_and_values_must_be_usable():
    with pytest.raises(ReportError, match="bin width"):
        bin_counts([1.0], 0.0)
    with pytest.raises(ReportError, match="no values"):
        bin_counts([], 1.0)
    with pytest.raises(ReportError, match="not finite"):
        bin_counts([1.0, float("nan")], 1.0)


def test_error_to_the_nearer_end_of_ngspice():
    def item(table, low, high):
        return ArcItem("cell/corner/delay/A-Y/rise", "corner", False, table, low, high)

    assert item(95.0, 90.0, 100.0).error == 0.0
    assert item(90.0, 90.0, 100.0).error == 0.0
    assert item(99.0, 100.0, 110.0).error == pytest.approx(-1.0)
    assert item(121.0, 100.0, 110.0).error == pytest.approx(10.0)


# The case run

def test_case_run_matches_senses_and_gives_its_figures(tmp_path):
    folder, config = signoff_folder(tmp_path)
    _, _, corners = collect(folder, config)
    assert [corner.name for corner in corners] == [CORNER]
    entries = corners[0].entries
    senses = {(entry.cell, entry.pin, entry.when, entry.table): entry.sense for entry in entries}
    assert senses[("sg13g2_xor2_1", "A", "!B", "cell_rise")] == "positive_unate"
    assert senses[("sg13g2_xor2_1", "A", "B", "cell_rise")] == "negative_unate"
    assert senses[("sg13g2_xor2_1", "A", "", "cell_rise")] == "non_unate"
    # The group without timing_type is combinational
    assert senses[("sg13g2_nand2_1", "B", "A", "cell_rise")] == "negative_unate"

    rise = [entry.error for entry in entries if entry.table == "cell_rise"]
    assert sorted(np.round(rise, 9)) == [-10, -1, 1, 4, 10, 20]
    summary = summarise(rise)
    assert (summary.count, summary.median, summary.p90) == (6, pytest.approx(7.0), pytest.approx(15.0))

    written = build(folder, tmp_path / "reports", config, plots=False)
    assert [path.name for path in written] == [f"kit_errors_{CORNER}.txt"]
    text = written[0].read_text()
    assert "verdict PASS" in text and str(folder / "report.json") in text
    assert "the median of 12 entries" in text
    lines = text.splitlines()
    assert any(line.split()[:8] == ["cell", "rise", "all", "all", "6", "7.00", "15.00", "+20.00"] for line in lines)
    assert any(line.split()[:6] == ["positive_unate", "combinational", "1", "10.00", "10.00", "-10.00"]
               for line in lines)
    assert any(line.split()[:7] == ["grid", "points", "3", "2", "0.000", "1.600", "+2.000"] for line in lines)
    assert any(line.split()[:7] == ["between", "points", "2", "0", "5.500", "9.100", "+10.000"] for line in lines)


# Missing and garbled inputs

def test_missing_reference_csv_fails(tmp_path):
    folder, config = signoff_folder(tmp_path)
    (folder / "models" / f"reference.{CORNER}.csv").unlink()
    with pytest.raises(ReportError, match="no reference"):
        collect(folder, config)


def test_arcs_corner_without_reference_csv_fails(tmp_path):
    report = case_report()
    report["checks"]["arcs"]["items"].append(
        {"name": f"sg13g2_nand2_1/{CORNER}_cells/delay/A-Y/fall", "table_ps": 1.0, "ngspice_ps": [1.0]})
    folder, config = signoff_folder(tmp_path, report=report)
    with pytest.raises(ReportError, match=f"no reference.{CORNER}_cells.csv"):
        collect(folder, config)


@pytest.mark.parametrize("text, message", [
    ("cell,arc,timing_type,table,index,kit_ps\nsg13g2_nand2_1,A-Y,combinational,cell_rise,0 0,100\n",
     "lacks the column.* own_ps"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "no rows"),
    ("", "lacks the column"),
    (case_csv(**{"0 0,101,100": "0 0,1o1,100"}), ":2: own_ps '1o1'"),
    (case_csv(**{"0 0,101,100": "0 0,101"}), ":2: the row does not have"),
    (case_csv(**{"0 0,101,100": "0 0,101,100,7"}), ":2: the row does not have"),
    (case_csv(**{"0 0,101,100": "0 0,101,0"}), "kit_ps is 0"),
    (case_csv(**{"0 0,101,100": "0 0,101,nan"}), "not finite"),
    (case_csv(**{"A-Y,combinational,cell_rise,0 0": "AY,combinational,cell_rise,0 0"}), "arc 'AY'"),
    (case_csv(**{"cell_rise,0 0,101": "cell_rize,0 0,101"}), "table 'cell_rize'"),
    (case_csv(**{"cell_rise,0 0,101": "cell_rise,0,101"}), "index '0'"),
    (case_csv(**{"A-Y,combinational,cell_rise,0 1": "A-Y,combinational,cell_rise,0 0"}), "appears twice"),
    (case_csv(**{"B-Y@A,": "B-Y@!A,"}), "no timing group"),
    (case_csv(**{"A-X,combinational,cell_fall": "A-X,three_state_enable,cell_fall"}), "no timing group"),
])
def test_garbled_reference_csv_fails(tmp_path, text, message):
    folder, config = signoff_folder(tmp_path, csv_text=text)
    with pytest.raises(ReportError, match=message):
        collect(folder, config)


def test_missing_table_class_fails(tmp_path):
    lines = [line for line in case_csv().splitlines() if "fall_transition" not in line]
    folder, config = signoff_folder(tmp_path, csv_text="\n".join(lines) + "\n")
    with pytest.raises(ReportError, match="no fall_transition rows"):
        build(folder, tmp_path / "reports", config, plots=False)


def test_missing_or_garbled_report_fails(tmp_path):
    folder, config = signoff_folder(tmp_path)
    (folder / "report.json").write_text('{"checks": {')
    with pytest.raises(ReportError, match="report.json"):
        collect(folder, config)
    (folder / "report.json").unlink()
    with pytest.raises(ReportError, match="not found"):
        collect(folder, config)


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"].pop("arcs"), "no arcs check"),
    (lambda report: report["checks"]["arcs"]["items"][1].pop("ngspice_ps"), "only one of"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(ngspice_ps=[]), "not a list"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(table_ps="102"), "not a number"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(name="sg13g2_nand2_1/delay"), "is not CELL"),
    (lambda report: report["checks"]["arcs"].update(items=report["checks"]["arcs"]["items"][:1]), "no arcs item has"),
    (lambda report: report["checks"]["arcs"].update(items=report["checks"]["arcs"]["items"][:4]),
     "no arcs item at between points"),
])
def test_garbled_arcs_items_fail(tmp_path, change, message):
    report = case_report()
    change(report)
    folder, config = signoff_folder(tmp_path, report=report)
    with pytest.raises(ReportError, match=message):
        build(folder, tmp_path / "reports", config, plots=False)


def test_corner_missing_from_configuration_fails(tmp_path):
    folder, config = signoff_folder(tmp_path)
    config.write_text('[[corner]]\nname = "typ_1p20V_25C"\nlib = []\n')
    with pytest.raises(ReportError, match=f"no \\[\\[corner\\]\\] named {CORNER}"):
        collect(folder, config)
    config.write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{tmp_path}/absent/*.lib"]\n')
    with pytest.raises(ReportError, match="no file matches"):
        collect(folder, config)


def test_command_reports_a_failure(tmp_path, capsys):
    folder, config = signoff_folder(tmp_path, csv_text="cell,arc\n")
    code = histograms.main(["--signoff", str(folder), "--out", str(tmp_path / "reports"), "--config", str(config),
                            "--text-only"])
    assert code == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()
