"""Whole paths: OpenSTA on the built library against ngspice, and the parsing and comparison behind it."""

import math
from pathlib import Path

import pytest

from erta import corners, paths
from erta.kit import Kit

CASES = Path(__file__).resolve().parent / "cases" / "paths"
CORNER = "slow_1p08V_125C"

# Output pins and senses of the CI chain under its side inputs
CI_OUTPUTS = (("X", False), ("Y", True), ("Y", True), ("Y", False), ("Y", True), ("Y", True), ("Z", False))


# The chain of five kit cells outside the CI sample, timed on build_user (see test_user_chain_*)
USER_STAGES = (
    paths.Stage("sg13g2_and2_1", "A", {"B": 1}, 2),
    paths.Stage("sg13g2_inv_2", "A", {}, 3),
    paths.Stage("sg13g2_or2_1", "A", {"B": 0}, 2),
    paths.Stage("sg13g2_nand3_1", "A", {"B": 1, "C": 1}, 2),
    paths.Stage("sg13g2_einvn_2", "A", {"TE_B": 0}, 0),
)
USER_OUTPUTS = (("X", False), ("Y", True), ("X", False), ("Y", True), ("Z", True))


def made_chain(name, stages, outputs):
    hops = []
    for number, (stage, (output, inverting)) in enumerate(zip(stages, outputs), 1):
        source = paths.INPUT if number == 1 else hops[-1].net
        net = paths.BUS if number == len(stages) else f"n{number}"
        hops.append(paths.Hop(number, stage, output, inverting, source, net))
    thresholds = {f"{key}_{edge}": value for edge in paths.EDGES for key, value in (
        ("input_threshold_pct", 0.5), ("output_threshold_pct", 0.5),
        ("slew_lower_threshold_pct", 0.2), ("slew_upper_threshold_pct", 0.8))}
    return paths.Chain(name, hops, 1.08, thresholds, 1.0, 1e-9)


def ci_chain():
    return made_chain("ci", paths.CHAINS["ci"], CI_OUTPUTS)


def user_chain():
    return made_chain("user", USER_STAGES, USER_OUTPUTS)


def sta_text():
    return (CASES / "sta_ci.txt").read_text()


def spice_text():
    return (CASES / "ngspice_ci.txt").read_text()


# Path check on the built library

def test_ci_chain_within_bound_on_built_library(tmp_path):
    result = paths.check(CORNER, "ci", folder=tmp_path)
    figures = paths.table(result)
    assert result.miss is None, f"{result.miss}\n{figures}"
    for timing in (*result.sta.values(), *result.spice.values()):
        assert sum(timing.stages) == pytest.approx(timing.path, abs=2e-3), figures


def test_chain_netlist_and_deck_hold_the_same_instances():
    build = paths.ROOT / "build"
    kit = Kit()
    corner = corners.corner(CORNER)
    chain = paths.resolve("ci", paths.CHAINS["ci"], build / "lib" / f"erta_{CORNER}.lib")
    assert [(hop.output, hop.inverting) for hop in chain.hops] == list(CI_OUTPUTS)
    verilog = paths.verilog(chain)
    deck = paths.deck(chain, corner, kit, build / "netlist" / CORNER)
    in_verilog = {line.split()[1] for line in verilog.splitlines() if line.startswith("  sg13g2_")}
    in_deck = {line.split()[0][1:] for line in deck.splitlines() if line.startswith("x")}
    assert in_verilog == in_deck
    assert len(in_deck) == 7 + 15 + paths.IDLE_DRIVERS + paths.BUS_RECEIVERS
    assert deck.startswith("* ERTA path testbench")


def test_full_chain_is_sensitised_on_the_shipped_cells():
    # a221oi_1 and mux4_1 are in the built library only after make full, so the kit's Liberty checks the list.
    kit = Kit()
    chain = paths.resolve("full", paths.CHAINS["full"], kit.liberty_path(corners.corner(CORNER)))
    assert [hop.output for hop in chain.hops] == ["X", "Y", "Y", "Y", "Y", "Y", "X", "Y", "Z"]
    assert chain.edges("rise") == ["rise", "fall", "rise", "fall", "fall", "rise", "rise", "fall", "fall"]


def test_chain_with_unsensitised_side_fails():
    stages = list(paths.CHAINS["ci"])
    stages[2] = paths.Stage("sg13g2_nand2_1", "A", {"B": 0}, 3)
    with pytest.raises(paths.PathError, match="do not sensitise A"):
        paths.resolve("ci", stages, Kit().liberty_path(corners.corner(CORNER)))


# Comparison

def test_compare_passes_just_inside_the_bound():
    results = paths.compare({"rise": 1.3178, "fall": 1.1541}, {"rise": 1.19806, "fall": 1.28202})
    assert [round(result.error, 4) for result in results] == [0.0999, -0.0998]


@pytest.mark.parametrize("sta, worst", [
    ({"rise": 1.2220, "fall": 1.4110}, "fall"),
    ({"rise": 1.0780, "fall": 1.3076}, "rise"),
])
def test_compare_fails_just_past_the_bound_on_the_worst_edge(sta, worst):
    with pytest.raises(paths.PathMiss, match=rf"^{worst} input: .* is past the bound of 10%"):
        paths.compare(sta, {"rise": 1.19806, "fall": 1.28202})


@pytest.mark.parametrize("sta, spice", [
    ({"rise": 1.2}, {"rise": 1.2, "fall": 1.3}),
    ({"rise": 1.2, "fall": 1.3}, {"rise": 1.2, "fall": 0.0}),
    ({"rise": 1.2, "fall": float("nan")}, {"rise": 1.2, "fall": 1.3}),
])
def test_compare_refuses_missing_or_zero_delays(sta, spice):
    with pytest.raises(paths.PathError):
        paths.compare(sta, spice)


# OpenSTA report

def test_sta_report_gives_path_and_stages():
    found = paths.parse_sta(sta_text(), ci_chain())
    assert found["rise"].path == pytest.approx(1.22644)
    assert found["fall"].path == pytest.approx(1.30703)
    assert found["rise"].stages[6] == pytest.approx(0.30606)
    assert found["fall"].loads[6] == pytest.approx(0.03441)
    assert sum(found["fall"].stages) == pytest.approx(1.30703, abs=1e-4)


def test_sta_report_without_fall_section_fails():
    lines = sta_text().splitlines()
    text = "\n".join(lines[:lines.index("erta path fall begin")])
    with pytest.raises(paths.PathError, match="no section for the fall input"):
        paths.parse_sta(text, ci_chain())


def test_sta_report_without_paths_fails():
    text = "erta path rise begin\nNo paths found.\nerta path rise end\n" + sta_text().split("erta path rise end\n", 1)[1]
    with pytest.raises(paths.PathError, match="unparsed line 'No paths found.'"):
        paths.parse_sta(text, ci_chain())


def test_sta_report_with_unknown_line_fails():
    text = sta_text().replace("(Path is unconstrained)", "(Path is unconstrained)\nslack (VIOLATED)", 1)
    with pytest.raises(paths.PathError, match="unparsed line"):
        paths.parse_sta(text, ci_chain())


def test_sta_report_through_another_pin_fails():
    text = sta_text().replace("stage5/A1 (sg13g2_o21ai_1)", "stage5/A2 (sg13g2_o21ai_1)")
    with pytest.raises(paths.PathError, match="path runs"):
        paths.parse_sta(text, ci_chain())


def test_sta_errors_fail():
    text = "Error: path.tcl, 12 cannot open 'missing.lib'.\n" + sta_text()
    with pytest.raises(paths.PathError, match="OpenSTA reported errors"):
        paths.parse_sta(text, ci_chain())


# ngspice output

def test_spice_output_gives_path_and_stages():
    found = paths.parse_spice(spice_text(), ci_chain())
    assert found["rise"].path == pytest.approx(1.198056)
    assert found["fall"].stages[6] == pytest.approx(0.2058046)
    assert found["rise"].slews[2] == pytest.approx(0.1385078)


def test_garbled_spice_output_fails():
    text = spice_text().replace("erta_fall_path      =  1.282018e-09", "erta_fall_path      =  1.28x018e-09")
    with pytest.raises(paths.PathError, match="garbled value"):
        paths.parse_spice(text, ci_chain())


def test_spice_output_with_mangled_line_fails():
    text = spice_text().replace("erta_rise_stage3    =", "erta_rise_stage3    :")
    with pytest.raises(paths.PathError, match="garbled line"):
        paths.parse_spice(text, ci_chain())


def test_spice_output_cut_short_fails():
    text = spice_text().split("erta_fall_stage1")[0]
    with pytest.raises(paths.PathError, match="erta_done missing"):
        paths.parse_spice(text, ci_chain())


def test_spice_output_without_a_measure_fails():
    lines = [line for line in spice_text().splitlines() if not line.startswith("erta_rise_stage5")]
    with pytest.raises(paths.PathError, match="lacks erta_rise_stage5"):
        paths.parse_spice("\n".join(lines), ci_chain())


def test_failed_spice_measure_fails():
    text = spice_text() + "\nError: measure  erta_fall_end_bus  find(AT) : out of interval\n"
    with pytest.raises(paths.PathError, match="out of interval"):
        paths.parse_spice(text, ci_chain())


def test_unsettled_spice_node_fails():
    text = spice_text().replace("erta_fall_end_bus   =  3.398717e-06", "erta_fall_end_bus   =  1.000000e-01")
    with pytest.raises(paths.PathError, match="bus ends the fall window"):
        paths.parse_spice(text, ci_chain())


def test_spice_output_aborted_before_the_last_measure_fails():
    text = spice_text().split("erta_fall_stage1")[0] + (
        'doAnalyses: TRAN:  Timestep too small; time = 4.3e-09, timestep = 2.5e-24: trouble with node "vvss#branch"\n'
        "\ntran simulation(s) aborted\n")
    with pytest.raises(paths.PathError, match="Timestep too small"):
        paths.parse_spice(text, ci_chain())


def test_spice_run_aborted_inside_the_last_window_fails():
    # The earlier deck of the user chain stopped at 5 ns, inside the fall window that ends at 6.05 ns:
    # the transient aborted at the stop, the .control script went on and erta_done still printed.
    text = (CASES / "ngspice_user_abort_early.txt").read_text()
    assert "erta_done" in text and not any(line.startswith("erta_fall_end_bus") for line in text.splitlines())
    with pytest.raises(paths.PathError, match=r"Timestep too small; time = 5e-09.* \(11 more failure lines"):
        paths.parse_spice(text, user_chain())


def test_spice_output_aborted_at_the_stop_time_fails():
    # The earlier deck's run of the user chain: every measure printed, then the transient aborted at its stop.
    text = (CASES / "ngspice_user_abort.txt").read_text()
    assert "erta_done" in text and "erta_fall_end_bus" in text
    with pytest.raises(paths.PathError, match=r"Timestep too small; time = 6.1e-09.*vvss#branch"):
        paths.parse_spice(text, user_chain())


def test_spice_output_of_the_user_chain_passes():
    # The same chain in the fixed deck, which stops at 6.1015 ns
    found = paths.parse_spice((CASES / "ngspice_user.txt").read_text(), user_chain())
    assert found["rise"].path == pytest.approx(0.9551171)
    assert found["fall"].path == pytest.approx(1.045629)


# Stop time of the deck

@pytest.mark.parametrize("stages", range(1, 13))
def test_stop_lies_a_quarter_step_off_the_grid_after_the_last_breakpoint(stages):
    window = paths.WINDOW_BASE + paths.WINDOW_PER_STAGE * stages
    last = float(f"{paths.FIRST_EDGE + window + paths.SLEW * 1e-9 / 0.6:.6g}")
    earliest = paths.FIRST_EDGE + 2 * window + paths.TAIL
    stop = paths.stop_time(last, earliest)
    steps = (stop - last) / paths.STEP
    assert steps - math.floor(steps) == pytest.approx(0.25, abs=1e-6)
    assert earliest <= stop < earliest + paths.STEP
