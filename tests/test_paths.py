"""Whole paths: OpenSTA on the built library against ngspice, and the parsing and comparison behind it."""

import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from erta import corners, paths
from erta.kit import Kit
from erta.liberty import parse_text

CASES = Path(__file__).resolve().parent / "cases" / "paths"
CORNER = "slow_1p08V_125C"

# Output pins and senses of the CI chain under its side inputs
CI_OUTPUTS = (("X", False), ("Y", True), ("Y", True), ("Y", False), ("Y", True), ("Y", True), ("Z", False))


# The chain of five kit cells outside the CI sample, whose ngspice output is kept in tests/cases/paths/ngspice_user*.txt
USER_STAGES = (
    paths.Stage("sg13g2_and2_1", "A", {"B": 1}, 2),
    paths.Stage("sg13g2_inv_2", "A", {}, 3),
    paths.Stage("sg13g2_or2_1", "A", {"B": 0}, 2),
    paths.Stage("sg13g2_nand3_1", "A", {"B": 1, "C": 1}, 2),
    paths.Stage("sg13g2_einvn_2", "A", {"TE_B": 0}, 0),
)
USER_OUTPUTS = (("X", False), ("Y", True), ("X", False), ("Y", True), ("Z", True))

GENERIC = CASES / "three_state_pins.lib"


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
    return made_chain("ci", paths.CHAINS["ci"].stages, CI_OUTPUTS)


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
    assert len(result.loads) == 2 * (1 + len(paths.CHAINS["ci"].stages))
    for timing in (*result.sta.values(), *result.spice.values()):
        assert sum(timing.stages) == pytest.approx(timing.path, abs=2e-3), figures


AGES = tomllib.loads((paths.ROOT / "config" / "ci.toml").read_text())["ages"]


@pytest.mark.parametrize("age", AGES)
def test_ci_chain_within_bound_on_aged_library(tmp_path, age):
    aged = paths.check(CORNER, "ci", folder=tmp_path / "aged", age=age)
    figures = paths.table(aged)
    assert aged.miss is None, f"{aged.miss}\n{figures}"
    assert [hop.stage.cell for hop in aged.chain.hops] == [stage.cell for stage in paths.CHAINS["ci"].stages]
    # The aged netlists were simulated, and they are slower than the fresh ones on both edges
    deck = (tmp_path / "aged" / "ci.sp").read_text()
    assert f"netlist/{CORNER}_{age}/" in deck
    fresh = paths.check(CORNER, "ci", folder=tmp_path / "fresh")
    for edge in paths.EDGES:
        assert aged.spice[edge].path > fresh.spice[edge].path, (edge, figures)
        assert aged.sta[edge].path > fresh.sta[edge].path, (edge, figures)


def through_z_within_bound(folder, age=None):
    result = paths.check(CORNER, "through_z", folder=folder, age=age)
    figures = paths.table(result)
    assert result.miss is None, f"{result.miss}\n{figures}"
    assert result.chain.bus is None and result.chain.output == paths.OUTPUT
    for timing in (*result.sta.values(), *result.spice.values()):
        assert sum(timing.stages) == pytest.approx(timing.path, abs=2e-3), figures
    return result


def test_through_z_chain_within_bound_on_built_library(tmp_path):
    through_z_within_bound(tmp_path)


@pytest.mark.parametrize("age", AGES)
def test_through_z_chain_within_bound_on_aged_library(tmp_path, age):
    through_z_within_bound(tmp_path, age)
    assert f"netlist/{CORNER}_{age}/" in (tmp_path / "through_z.sp").read_text()


# Inner nets of 3 or 2 sg13g2_inv_1 receivers, each driving one more sg13g2_inv_1 or left open
RECEIVER_CHAINS = ("receivers_3", "receivers_2", "receivers_2_open")


def receivers_within_bound(name, folder, age=None):
    result = paths.check(CORNER, name, folder=folder, age=age)
    figures = paths.table(result)
    assert result.miss is None, f"{result.miss}\n{figures}"
    assert result.chain.receiver_fanout == paths.CHAINS[name].receiver_fanout
    assert [row.net for row in result.loads] == ["chain_in", "n1", "n2", "chain_out"] * 2
    for timing in (*result.sta.values(), *result.spice.values()):
        assert sum(timing.stages) == pytest.approx(timing.path, abs=2e-3), figures
    return result


@pytest.mark.parametrize("name", RECEIVER_CHAINS)
def test_receivers_chain_within_bound_on_built_library(tmp_path, name):
    receivers_within_bound(name, tmp_path)


@pytest.mark.parametrize("age", AGES)
@pytest.mark.parametrize("name", RECEIVER_CHAINS)
def test_receivers_chain_within_bound_on_aged_library(tmp_path, name, age):
    receivers_within_bound(name, tmp_path, age)
    assert f"netlist/{CORNER}_{age}/" in (tmp_path / f"{name}.sp").read_text()


def test_receivers_chains_differ_in_their_receivers_alone():
    definitions = [paths.CHAINS[name] for name in RECEIVER_CHAINS]
    for definition, receivers, fanout in zip(definitions, (3, 2, 2), (1, 1, 0)):
        assert definition.stages == (paths.Stage("sg13g2_nand2_1", "A", {"B": 1}, receivers),
                                     paths.Stage("sg13g2_inv_1", "A", {}, receivers),
                                     paths.Stage("sg13g2_buf_8", "A", {}, 0))
        assert (definition.receiver, definition.load, definition.slew, definition.receiver_fanout) == \
            ("sg13g2_inv_1", 0.02, 0.05, fanout)


def built_chain(name):
    definition = paths.CHAINS[name]
    return paths.resolve(definition.name, definition.stages, paths.ROOT / "build" / "lib" / f"erta_{CORNER}.lib",
                         definition.receiver, definition.load, definition.slew, definition.receiver_fanout)


def built_through_z():
    return built_chain("through_z")


def test_through_z_netlist_holds_side_ports_for_case_analysis():
    chain = built_through_z()
    assert [(hop.output, hop.inverting) for hop in chain.hops] == \
        [("Y", True)] * 5 + [("Z", False), ("X", False)]
    assert chain.hops[5].stage.sides == {"TE_B": 0}
    verilog = paths.verilog(chain).splitlines()
    assert verilog[0] == ("module erta_path_through_z (chain_in, stage2_B, stage3_B, stage4_A1, stage4_A2, stage5_B, "
                          "stage6_TE_B, chain_out);")
    assert "  input stage6_TE_B;" in verilog and "  output chain_out;" in verilog
    assert "  sg13g2_o21ai_1 stage4 (.B1(n3), .A1(stage4_A1), .A2(stage4_A2), .Y(n4));" in verilog
    assert "  sg13g2_ebufn_2 stage6 (.A(n5), .TE_B(stage6_TE_B), .Z(n6));" in verilog
    assert "  sg13g2_buf_8 stage7 (.A(n6), .X(chain_out));" in verilog
    assert not any("1'b" in line or "_load" in line or "idle" in line for line in verilog)
    settings = paths.sta_settings(chain, "erta.lib", "through_z.v")
    assert settings["ERTA_CASES"] == "stage2_B 1 stage3_B 0 stage4_A1 1 stage4_A2 0 stage5_B 0 stage6_TE_B 0"
    assert (settings["ERTA_OUTPUT"], settings["ERTA_LOAD"], settings["ERTA_SLEW"]) == ("chain_out", "0.02", "0.05")


def test_through_z_deck_ties_sides_to_the_rails_and_loads_the_output():
    chain = built_through_z()
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), paths.ROOT / "build" / "netlist" / CORNER).splitlines()
    assert deck[0] == f"* ERTA path testbench: through_z chain at {CORNER}, 7 stages into 0.02 pF"
    assert "cload chain_out 0 2e-14" in deck
    # Ports Z A TE_B VDD VSS, then Y A1 A2 B1 VDD VSS
    assert "xstage6 n6 n5 vss vdd vss sg13g2_ebufn_2" in deck
    assert "xstage4 n4 vdd vss n3 vdd vss sg13g2_o21ai_1" in deck
    assert [line.split()[-1] for line in deck if line.startswith("x")] == [hop.stage.cell for hop in chain.hops]
    # 50 ps from 20% to 80% is a ramp of 83.3 ps from rail to rail
    pwl = next(line for line in deck if line.startswith("vin ")).split("pwl(")[1].rstrip(")").split()
    assert float(pwl[4]) - float(pwl[2]) == pytest.approx(0.05e-9 / 0.6, rel=1e-5)
    assert float(pwl[8]) - float(pwl[6]) == pytest.approx(0.05e-9 / 0.6, rel=1e-5)
    assert any(line.startswith("meas tran erta_rise_path ") and "targ v(chain_out)" in line for line in deck)


def test_receivers_netlist_and_deck_drive_an_inverter_from_every_receiver():
    chain = built_chain("receivers_3")
    verilog = paths.verilog(chain).splitlines()
    outputs = [f"stage{stage}_load{number}_out" for stage in (1, 2) for number in (1, 2, 3)]
    assert verilog[4] == f"  wire n1, n2, {', '.join(outputs)};"
    assert "  sg13g2_inv_1 stage1_load2 (.A(n1), .Y(stage1_load2_out));" in verilog
    assert "  sg13g2_inv_1 stage1_load2_load1 (.A(stage1_load2_out), .Y());" in verilog
    assert "  sg13g2_inv_1 stage2_load3_load1 (.A(stage2_load3_out), .Y());" in verilog
    for output in outputs:
        assert sum(f"(.A({output}), .Y())" in line for line in verilog) == 1
    pairs = [[output.removesuffix("_out"), output.replace("_out", "_load1")] for output in outputs]
    assert [line.split()[1] for line in verilog if line.startswith("  sg13g2_inv_1 ")] == \
        sum(pairs[:3], []) + ["stage2"] + sum(pairs[3:], [])

    deck = paths.deck(chain, corners.corner(CORNER), Kit(), paths.ROOT / "build" / "netlist" / CORNER).splitlines()
    loads = [line.split() for line in deck if line.startswith("xstage") and "_load" in line]
    assert len(loads) == 12 and all(words[-1] == "sg13g2_inv_1" for words in loads)
    firsts = {words[0][1:]: words[1:-1] for words in loads if words[0].count("_load") == 1}
    seconds = {words[0][1:]: words[1:-1] for words in loads if words[0].count("_load") == 2}
    for name, nodes in firsts.items():
        net = "n1" if name.startswith("stage1") else "n2"
        assert f"{name}_out" in nodes and net in nodes and not any(node.startswith("open_") for node in nodes)
        assert f"{name}_out" in seconds[f"{name}_load1"] and f"open_{name}_load1" in seconds[f"{name}_load1"]
    assert sorted(seconds) == sorted(f"{name}_load1" for name in firsts)


def test_receivers_with_outputs_open_carry_no_receivers_of_their_own():
    chain = built_chain("receivers_2_open")
    verilog = paths.verilog(chain).splitlines()
    assert verilog[4] == "  wire n1, n2;"
    assert "  sg13g2_inv_1 stage2_load2 (.A(n2), .Y());" in verilog
    assert sum(line.startswith("  sg13g2_inv_1 ") for line in verilog) == 1 + 4
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), paths.ROOT / "build" / "netlist" / CORNER)
    assert "_out" not in deck.replace("chain_out", "") and deck.count("open_stage") == 4


def test_chain_netlist_and_deck_hold_the_same_instances():
    build = paths.ROOT / "build"
    kit = Kit()
    corner = corners.corner(CORNER)
    chain = paths.resolve("ci", paths.CHAINS["ci"].stages, build / "lib" / f"erta_{CORNER}.lib")
    assert [(hop.output, hop.inverting) for hop in chain.hops] == list(CI_OUTPUTS)
    verilog = paths.verilog(chain)
    deck = paths.deck(chain, corner, kit, build / "netlist" / CORNER)
    in_verilog = {line.split()[1] for line in verilog.splitlines() if line.startswith("  sg13g2_")}
    in_deck = {line.split()[0][1:] for line in deck.splitlines() if line.startswith("x")}
    assert in_verilog == in_deck
    assert len(in_deck) == 7 + 15 + paths.IDLE_DRIVERS + paths.BUS_RECEIVERS
    assert deck.startswith("* ERTA path testbench")


# Chains of the user's own on the built library

def test_chain_file_within_bound_on_built_library(tmp_path):
    # With the stop time of the earlier deck (8.1 ns less one window, on the step grid) this
    # chain's transient ended in "Timestep too small ... vvss#branch" at 6.1 ns.
    definition = paths.load_chain(CASES / "chain_ci_cells.toml")
    result = paths.check(CORNER, definition.name, folder=tmp_path, stages=definition.stages,
                         receiver=definition.receiver)
    figures = paths.table(result)
    assert result.miss is None, f"{result.miss}\n{figures}"
    assert [hop.stage.cell for hop in result.chain.hops] != [stage.cell for stage in paths.CHAINS["ci"].stages]
    assert result.chain.hops[-1].stage.sides == {"TE_B": 0}
    assert result.chain.bus == paths.BusDriver("sg13g2_ebufn_2", "Z", ("A",), {"TE_B": 0}, {"TE_B": 1})
    for timing in (*result.sta.values(), *result.spice.values()):
        assert sum(timing.stages) == pytest.approx(timing.path, abs=2e-3), figures


def test_command_line_chain_within_bound_on_built_library(tmp_path, capsys):
    code = paths.main(["--corner", CORNER, "--folder", str(tmp_path),
                       "--stage", "sg13g2_inv_1", "receivers=4",
                       "--stage", "sg13g2_o21ai_1", "B1", "A1=1", "A2=0",
                       "--stage", "sg13g2_ebufn_2", "A", "TE_B=0"])
    printed = capsys.readouterr()
    assert code == 0, printed.out + printed.err
    assert "erta paths: both edges inside the bound" in printed.out
    rows = [line.split() for line in printed.out.splitlines() if line.split()[1:2] == ["path"]]
    assert [row[0] for row in rows] == ["rise", "fall"]
    assert all(abs(float(row[-1].rstrip("%"))) <= 10 for row in rows), printed.out
    netlist = (tmp_path / "user.v").read_text()
    assert "sg13g2_ebufn_2 stage3 (.A(n2), .TE_B(stage3_TE_B), .Z(bus));" in netlist
    assert "sg13g2_o21ai_1 stage2 (.B1(n1), .A1(stage2_A1), .A2(stage2_A2), .Y(n2));" in netlist
    assert netlist.count("sg13g2_inv_1 stage1_load") == 4


def test_command_line_chain_into_a_load_within_bound_on_built_library(tmp_path, capsys):
    code = paths.main(["--corner", CORNER, "--folder", str(tmp_path), "--load", "0.02", "--slew", "0.05",
                       "--stage", "sg13g2_inv_1", "receivers=2",
                       "--stage", "sg13g2_nor2_1", "A", "B=0", "receivers=0",
                       "--stage", "sg13g2_buf_8"])
    printed = capsys.readouterr()
    assert code == 0, printed.out + printed.err
    assert "3 stages into 0.02 pF on chain_out, input slew 0.05 ns" in printed.out
    netlist = (tmp_path / "user.v").read_text()
    assert "sg13g2_nor2_1 stage2 (.A(n1), .B(stage2_B), .Y(n2));" in netlist
    assert "bus" not in netlist
    assert "cload chain_out 0 2e-14" in (tmp_path / "user.sp").read_text().splitlines()
    # OpenSTA's load on the output is the 20 fF alone, as sg13g2_buf_8's X carries no capacitance
    assert [line.split()[4:6] for line in printed.out.splitlines() if line.split()[1:3] == ["3", "sg13g2_buf_8"]] == \
        [["0.02000", "0.020000"]] * 2


def test_short_chain_into_the_bus_within_bound_on_built_library(tmp_path):
    words = (["sg13g2_nand2_1", "A", "B=1", "receivers=3"], ["sg13g2_inv_1"], ["sg13g2_ebufn_2"])
    result = paths.check(CORNER, "short", folder=tmp_path, stages=tuple(paths.parse_stage(word) for word in words))
    assert result.miss is None, f"{result.miss}\n{paths.table(result)}"


def ranged_build(folder):
    """A build folder whose library carries a rise capacitance range on sg13g2_inv_1 A, with the built netlists."""
    build = paths.ROOT / "build"
    library = build / "lib" / f"erta_{CORNER}.lib"
    text = library.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    pin = text.index("pin (A) {", start)
    end = text.index("fall_capacitance :", pin)
    (folder / "lib").mkdir(parents=True)
    patched = folder / "lib" / library.name
    patched.write_text(text[:end] + "rise_capacitance_range (0.001, 0.010);\n      " + text[end:])
    (folder / "netlist").symlink_to(build / "netlist", target_is_directory=True)
    return patched


def test_capacitance_range_on_the_built_library_fails_the_load_check(tmp_path):
    patched = ranged_build(tmp_path)
    chain = paths.resolve("ci", paths.CHAINS["ci"].stages, patched)
    sta = paths.parse_sta(paths.run_sta(chain, patched, tmp_path), chain)
    with pytest.raises(paths.LoadMismatch) as mismatch:
        paths.check_loads(chain, sta)
    wrong = {(row.edge, row.net) for row in mismatch.value.rows if not row.agrees}
    # Every net but the input carries sg13g2_inv_1 receivers, and stage 2 is an sg13g2_inv_1 on n1
    rising = {(edge, net) for edge in paths.EDGES
              for net, turn in zip([paths.INPUT] + [hop.net for hop in chain.hops], [edge] + chain.edges(edge))
              if turn == "rise" and net != paths.INPUT}
    assert wrong == rising


def test_command_line_with_a_capacitance_range_exits_on_the_load(tmp_path, capsys):
    ranged_build(tmp_path / "build")
    code = paths.main(["--corner", CORNER, "--build", str(tmp_path / "build"), "--folder", str(tmp_path / "run"),
                       "--stage", "sg13g2_nand2_1", "A", "B=1", "receivers=3", "--stage", "sg13g2_inv_1",
                       "--stage", "sg13g2_ebufn_2"])
    printed = capsys.readouterr().out
    assert code == 1, printed
    assert "erta paths: miss: OpenSTA's load differs from the sum of our pin figures on " in printed
    # The range is on the rising edge alone: n1 rises on the falling input and n2 on the rising one
    for net in ("n1 (fall input, rise)", "n2 (rise input, rise)", "bus (rise input, rise)"):
        assert net in printed
    assert "(fall input, fall)" not in printed and "(rise input, fall)" not in printed
    assert [line.split()[:2] for line in printed.splitlines() if line.split()[1:2] == ["path"]] == \
        [["rise", "path"], ["fall", "path"]]


def test_command_line_chain_ending_in_a_plain_cell_fails(capsys):
    code = paths.main(["--corner", CORNER, "--stage", "sg13g2_nand2_1", "A", "B=1", "--stage", "sg13g2_inv_1"])
    assert code == 2
    error = capsys.readouterr().err
    assert "stage 2 drives the bus: sg13g2_inv_1 is not a three-state cell" in error
    assert "a chain with a load can end in any cell" in error


def test_command_line_chain_of_an_unknown_cell_fails(capsys):
    code = paths.main(["--corner", CORNER, "--stage", "sg13g2_and2_1", "A", "B=1", "--stage", "sg13g2_ebufn_2"])
    assert code == 2
    assert "stage 1: no cell sg13g2_and2_1 in" in capsys.readouterr().err


def test_help_explains_every_option():
    parser = paths.command_line()
    for action in parser._actions:
        assert action.help and action.help.rstrip().endswith("."), action.option_strings
    text = parser.format_help()
    for option in ("--corner", "--chain", "--chain-file", "--stage", "--load", "--slew", "--receiver",
                   "--receiver-fanout", "--name", "--age", "--build", "--folder"):
        assert option in text


def test_example_file_is_the_example_command_line(tmp_path):
    lines = paths.EXAMPLE.splitlines()
    words = " ".join(lines[lines.index("Through an enabled three-state cell into a buffer and 20 fF, with an input "
                                       "slew of 50 ps:") + 1:][:2]).replace("\\", "").split()
    start = lines.index("The second chain in a file (--chain-file chain.toml):") + 1
    end = lines.index("", start)
    path = tmp_path / "chain.toml"
    path.write_text("\n".join(line[2:] for line in lines[start:end]))
    definition = paths.load_chain(path)
    assert words[:7] == ["python", "-m", "erta.paths", "--corner", CORNER, "--load", "0.02"]
    assert words[7:9] == ["--slew", "0.05"] and (definition.load, definition.slew) == (0.02, 0.05)
    stages = [paths.parse_stage(group.split()) for group in " ".join(words[9:]).split("--stage") if group.strip()]
    assert list(definition.stages) == stages


def test_full_chain_is_sensitised_on_the_shipped_cells():
    # a221oi_1 and mux4_1 are in the built library only after make full, so the kit's Liberty checks the list.
    kit = Kit()
    chain = paths.resolve("full", paths.CHAINS["full"].stages, kit.liberty_path(corners.corner(CORNER)))
    assert [hop.output for hop in chain.hops] == ["X", "Y", "Y", "Y", "Y", "Y", "X", "Y", "Z"]
    assert chain.edges("rise") == ["rise", "fall", "rise", "fall", "fall", "rise", "rise", "fall", "fall"]


def test_chain_with_unsensitised_side_fails():
    stages = list(paths.CHAINS["ci"].stages)
    stages[2] = paths.Stage("sg13g2_nand2_1", "A", {"B": 0}, 3)
    with pytest.raises(paths.PathError, match="do not sensitise A"):
        paths.resolve("ci", stages, Kit().liberty_path(corners.corner(CORNER)))


# OpenSTA's load on each net

LOADS = CASES / "loads.lib"
LOAD_STAGES = (paths.Stage("erta_nand", "I1", {"I2": 1}, 3), paths.Stage("erta_einv_high"))


@pytest.fixture(scope="module")
def load_report(tmp_path_factory):
    chain = paths.resolve("loads", LOAD_STAGES, LOADS)
    return chain, paths.run_sta(chain, LOADS, tmp_path_factory.mktemp("loads"))


def test_nets_hold_every_pin_with_the_bus_drivers():
    chain = paths.resolve("loads", LOAD_STAGES, LOADS)
    assert paths.net_pins(chain) == {
        "chain_in": [("erta_nand", "I1")],
        "n1": [("erta_nand", "ZN")] + [("erta_not", "I")] * 3 + [("erta_einv_high", "D")],
        "bus": [("erta_einv_high", "Q")] * 4 + [("erta_not", "I")] * 4,
    }
    assert chain.capacitance["erta_nand", "ZN"] == {"rise": 0, "fall": 0}
    assert chain.capacitance["erta_einv_high", "Q"] == {"rise": 0.0050686, "fall": 0.0050486}


def test_openstas_loads_are_the_sums_of_our_pin_figures(load_report):
    chain, text = load_report
    rows = paths.check_loads(chain, paths.parse_sta(text, chain))
    found = {(row.edge, row.net): (row.turn, row.printed, row.ours) for row in rows}
    assert found == {
        ("rise", "chain_in"): ("rise", "0.00411", pytest.approx(0.0041149)),
        ("rise", "n1"): ("fall", "0.01241", pytest.approx(0.0034449 + 3 * 0.0029876)),
        ("rise", "bus"): ("rise", "0.03277", pytest.approx(4 * 0.0050686 + 4 * 0.0031234)),
        ("fall", "chain_in"): ("fall", "0.00404", pytest.approx(0.0040351)),
        ("fall", "n1"): ("rise", "0.01293", pytest.approx(0.0035551 + 3 * 0.0031234)),
        ("fall", "bus"): ("fall", "0.03214", pytest.approx(4 * 0.0050486 + 4 * 0.0029876)),
    }


@pytest.mark.parametrize("old, new", [
    # Ours 0.0041149 pF: printed 0.51 units of the fifth decimal above, then below
    ("   0.00411    0.09660    0.00000    0.00000 ^ chain_in", "   0.00412    0.09660    0.00000    0.00000 ^ chain_in"),
    ("   0.00404    0.09660    0.00000    0.00000 v chain_in", "   0.00403    0.09660    0.00000    0.00000 v chain_in"),
])
def test_load_just_past_the_rounding_fails(load_report, old, new):
    chain, text = load_report
    assert old in text
    with pytest.raises(paths.LoadMismatch, match=r"^OpenSTA's load differs .* on chain_in \((rise|fall) input"):
        paths.check_loads(chain, paths.parse_sta(text.replace(old, new), chain))


LOAD_END_STAGES = (paths.Stage("erta_nand", "I1", {"I2": 1}, 3), paths.Stage("erta_einv_high"))


@pytest.mark.parametrize("load, edge, printed, past", [
    # Ours 0.49 units of the fifth decimal above the printed load, so 0.51 below the next one up
    (0.0123263, "rise", "0.01739", "0.01740"),
    (0.0123263, "fall", "0.01737", "0.01738"),
    # Ours 0.49 units below the printed load, so 0.51 above the next one down
    (0.0123265, "rise", "0.01740", "0.01739"),
    (0.0123265, "fall", "0.01738", "0.01737"),
])
def test_end_load_on_the_last_net_just_past_the_rounding_fails(tmp_path, load, edge, printed, past):
    chain = paths.resolve("loads", LOAD_END_STAGES, LOADS, load=load)
    assert chain.output == paths.OUTPUT and chain.hops[-1].stage.receivers == 0
    sta = paths.parse_sta(paths.run_sta(chain, LOADS, tmp_path), chain)
    assert sta[edge].printed[paths.OUTPUT] == printed
    rows = {(row.edge, row.net): row for row in paths.check_loads(chain, sta)}
    assert rows[edge, paths.OUTPUT].ours == pytest.approx(chain.capacitance["erta_einv_high", "Q"][edge] + load)
    sta[edge].printed[paths.OUTPUT] = past
    with pytest.raises(paths.LoadMismatch, match=rf"^OpenSTA's load differs .* on chain_out \({edge} input"):
        paths.check_loads(chain, sta)


@pytest.mark.parametrize("cases, message", [
    ("stage1_I3 1", "no side port stage1_I3"),
    ("stage1_I2", "ERTA_CASES is not a list of port and level pairs"),
])
def test_garbled_side_ports_stop_opensta(tmp_path, monkeypatch, cases, message):
    chain = paths.resolve("loads", LOAD_STAGES, LOADS)
    settings = paths.sta_settings
    monkeypatch.setattr(paths, "sta_settings", lambda *given: {**settings(*given), "ERTA_CASES": cases})
    with pytest.raises(paths.PathError, match=f"(?s)OpenSTA exited with 1:.*{message}"):
        paths.run_sta(chain, LOADS, tmp_path)


def test_side_held_by_case_analysis_at_its_blocking_level_leaves_no_path(tmp_path, monkeypatch):
    chain = paths.resolve("loads", LOAD_STAGES, LOADS)
    settings = paths.sta_settings
    assert settings(chain, LOADS, "loads.v")["ERTA_CASES"] == "stage1_I2 1 stage2_EN 1"
    monkeypatch.setattr(paths, "sta_settings", lambda *given: {**settings(*given), "ERTA_CASES": "stage1_I2 0"})
    with pytest.raises(paths.PathError, match="unparsed line 'No paths found.'"):
        paths.parse_sta(paths.run_sta(chain, LOADS, tmp_path), chain)


@pytest.mark.parametrize("printed, ours, agrees", [
    ("0.01241", 0.012415, True),
    ("0.01241", 0.0124151, False),
    ("0.01241", 0.012405, True),
    ("0.01241", 0.0124049, False),
    ("0.012410", 0.0124105, True),
    ("0.012410", 0.0124106, False),
])
def test_load_tolerance_is_half_a_unit_of_the_printed_digits(printed, ours, agrees):
    assert paths.NetLoad("rise", "n1", "fall", printed, ours).agrees is agrees


def test_capacitance_range_on_a_receiver_fails_the_load_check(tmp_path):
    library = CASES / "loads_range.lib"
    chain = paths.resolve("loads", LOAD_STAGES, library)
    sta = paths.parse_sta(paths.run_sta(chain, library, tmp_path), chain)
    with pytest.raises(paths.LoadMismatch, match="OpenSTA 0.03344 pF, ours 0.0124077 pF") as mismatch:
        paths.check_loads(chain, sta)
    wrong = sorted((row.edge, row.net) for row in mismatch.value.rows if not row.agrees)
    assert wrong == [("fall", "bus"), ("fall", "n1"), ("rise", "bus"), ("rise", "n1")]


@pytest.mark.parametrize("old, new, message", [
    ("   0.01241    0.10373", "   0.0124l    0.10373", "unparsed line"),
    ("   0.01241    0.10373", "    0.0124    0.10373", "load 0.0124 of net n1 does not have 5 decimals"),
    ("   0.01241    0.10373", "              0.10373", "no load in the Cap column for net n1"),
    ("   0.00404    0.09660", "              0.09660", "no load in the Cap column for net chain_in"),
])
def test_garbled_or_missing_load_fails(load_report, old, new, message):
    chain, text = load_report
    assert old in text
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(text.replace(old, new), chain)


def test_timing_without_a_net_fails_the_load_check(load_report):
    chain, text = load_report
    sta = paths.parse_sta(text, chain)
    del sta["fall"].printed["bus"]
    with pytest.raises(paths.PathError, match="no load for net bus on the fall input"):
        paths.check_loads(chain, sta)


def test_receiver_without_capacitance_fails_the_load_check(load_report):
    chain, text = load_report
    sta = paths.parse_sta(text, chain)
    chain = dataclasses.replace(chain, capacitance={**chain.capacitance, ("erta_not", "I"): {"rise": 0.0031234,
                                                                                                  "fall": None}})
    with pytest.raises(paths.PathError, match="input erta_not/I on net n1 has no capacitance in the library"):
        paths.check_loads(chain, sta)


def test_library_without_capacitance_leaves_the_figure_open():
    chain = paths.resolve("generic", GENERIC_STAGES, GENERIC)
    assert chain.capacitance["erta_not", "I"] == {"rise": None, "fall": None}
    assert chain.capacitance["erta_einv_high", "Q"] == {"rise": 0, "fall": 0}


def test_garbled_capacitance_fails(tmp_path):
    old = "rise_capacitance : 0.0031234;"
    text = LOADS.read_text()
    assert old in text
    path = tmp_path / "loads.lib"
    path.write_text(text.replace(old, "rise_capacitance : 3.1fF;"))
    with pytest.raises(paths.PathError, match="rise capacitance '3.1fF' of erta_not/I is not a number"):
        paths.resolve("loads", LOAD_STAGES, path)


def test_pin_with_capacitance_alone_loads_both_edges_with_it(tmp_path):
    text = LOADS.read_text().replace("      rise_capacitance : 0.0031234;\n      fall_capacitance : 0.0029876;\n", "")
    path = tmp_path / "loads.lib"
    path.write_text(text)
    chain = paths.resolve("loads", LOAD_STAGES, path)
    assert chain.capacitance["erta_not", "I"] == {"rise": 0.0030555, "fall": 0.0030555}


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


def test_deck_stops_off_the_step_grid():
    chain = paths.resolve("generic", GENERIC_STAGES, GENERIC)
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), CASES / "netlist")
    tran = next(line.split() for line in deck.splitlines() if line.startswith("tran "))
    pwl = next(line for line in deck.splitlines() if line.startswith("vin "))
    last = float(pwl.split("pwl(")[1].rstrip(")").split()[-2])
    assert tran[1] == tran[4] == f"{paths.STEP:g}"
    steps = (float(tran[2]) - last) / paths.STEP
    assert steps - math.floor(steps) == pytest.approx(0.25, abs=1e-6)


# Bus driver and receiver found from the library

GENERIC_STAGES = (paths.Stage("erta_nand", "I2", {"I1": 1}, 3), paths.Stage("erta_einv_high"))


def generic_library(text=None):
    return parse_text(text or GENERIC.read_text(), str(GENERIC))


@pytest.mark.parametrize("cell, driver", [
    ("erta_einv_low", paths.BusDriver("erta_einv_low", "Q", ("D",), {"OE_N": 0}, {"OE_N": 1})),
    ("erta_einv_high", paths.BusDriver("erta_einv_high", "Q", ("D",), {"EN": 1}, {"EN": 0})),
])
def test_bus_driver_enable_and_idle_levels_come_from_three_state(cell, driver):
    assert paths.find_bus_driver(generic_library(), GENERIC, cell) == driver


@pytest.mark.parametrize("cell", ["erta_nand", "erta_not"])
def test_plain_cell_is_no_bus_driver(cell):
    with pytest.raises(paths.PathError, match=f"{cell} is not a three-state cell"):
        paths.find_bus_driver(generic_library(), GENERIC, cell)


def test_bus_driver_that_is_never_enabled_fails():
    text = GENERIC.read_text().replace('three_state : "!(EN)";', 'three_state : "EN | !EN";')
    with pytest.raises(paths.PathError, match="always true, so Q is never enabled"):
        paths.find_bus_driver(generic_library(text), GENERIC, "erta_einv_high")


def test_receiver_is_the_smallest_inverter_in_either_order():
    text = GENERIC.read_text()
    assert paths.find_receiver(generic_library(text), GENERIC) == paths.Receiver("erta_not", "I", "ZN")
    swapped = text.replace("area : 9.0720;", "area : 1.0;").replace("area : 5.4432;", "area : 9.0720;")
    assert paths.find_receiver(generic_library(swapped), GENERIC) == paths.Receiver("erta_not_wide", "I", "ZN")


def test_named_receiver_is_checked():
    library = generic_library()
    assert paths.find_receiver(library, GENERIC, "erta_not_wide") == paths.Receiver("erta_not_wide", "I", "ZN")
    for cell in ("erta_buf", "erta_nand", "erta_einv_low"):
        with pytest.raises(paths.PathError, match=f"receiver {cell} is not an inverter"):
            paths.find_receiver(library, GENERIC, cell)


def test_library_without_inverter_fails():
    text = GENERIC.read_text().replace('function : "!(I)";', 'function : "I";')
    with pytest.raises(paths.PathError, match="no inverter in"):
        paths.find_receiver(generic_library(text), GENERIC)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "not 1ns and 1 pF"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "not 1ns and 1 pF"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);", "'nf' is not a unit we read"),
    ('  time_unit : "1ns";\n', "", "no time_unit"),
])
def test_chain_library_in_other_units_fails(tmp_path, old, new, message):
    text = GENERIC.read_text()
    assert old in text
    path = tmp_path / "units.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(paths.PathError, match=message):
        paths.resolve("generic", GENERIC_STAGES, path)


def test_generic_chain_netlist_and_deck_use_the_found_pins():
    chain = paths.resolve("generic", GENERIC_STAGES, GENERIC)
    assert chain.receiver == paths.Receiver("erta_not", "I", "ZN")
    assert chain.hops[-1].stage == paths.Stage("erta_einv_high", "D", {"EN": 1}, 0)
    assert [hop.inverting for hop in chain.hops] == [True, True]
    verilog = paths.verilog(chain)
    assert "  erta_einv_high stage2 (.D(n1), .EN(stage2_EN), .Q(bus));" in verilog
    assert "module erta_path_generic (chain_in, stage1_I1, stage2_EN, bus);" in verilog
    assert verilog.count("  erta_einv_high idle1 (.D(1'b0), .EN(1'b0), .Q(bus));") == 1
    assert "  erta_not bus_load4 (.I(bus), .ZN());" in verilog
    assert "  erta_not stage1_load3 (.I(n1), .ZN());" in verilog
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), CASES / "netlist")
    # Ports Q EN D VDD VSS
    assert "xidle3 bus vss vss vdd vss erta_einv_high" in deck.splitlines()
    assert "xstage2 bus vdd n1 vdd vss erta_einv_high" in deck.splitlines()
    assert "xbus_load1 open_bus_load1 bus vdd vss erta_not" in deck.splitlines()


def test_active_low_bus_driver_idles_high():
    stages = (GENERIC_STAGES[0], paths.Stage("erta_einv_low"))
    chain = paths.resolve("generic", stages, GENERIC)
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), CASES / "netlist")
    # Ports Q D OE_N VDD VSS
    assert "xidle1 bus vss vdd vdd vss erta_einv_low" in deck.splitlines()
    assert "xstage2 bus n1 vss vdd vss erta_einv_low" in deck.splitlines()


def test_receiver_fanout_reaches_the_bus_receivers_and_their_nets():
    chain = paths.resolve("generic", GENERIC_STAGES, GENERIC, receiver_fanout=2)
    nets = paths.net_pins(chain)
    assert list(nets)[:3] == ["chain_in", "n1", "bus"]
    outputs = [f"stage1_load{number}_out" for number in (1, 2, 3)] + [f"bus_load{number}_out" for number in range(1, 5)]
    assert list(nets)[3:] == outputs
    assert all(nets[output] == [("erta_not", "ZN")] + [("erta_not", "I")] * 2 for output in outputs)
    assert chain.capacitance["erta_not", "ZN"] == {"rise": 0, "fall": 0}
    verilog = paths.verilog(chain)
    assert f"  wire n1, {', '.join(outputs)};" in verilog
    assert "  erta_not bus_load4 (.I(bus), .ZN(bus_load4_out));" in verilog
    assert "  erta_not bus_load4_load2 (.I(bus_load4_out), .ZN());" in verilog
    assert "  erta_not stage1_load3_load1 (.I(stage1_load3_out), .ZN());" in verilog
    assert verilog.count("  erta_not ") == 7 * 3
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), CASES / "netlist").splitlines()
    # Ports ZN I VDD VSS
    assert "xbus_load1 bus_load1_out bus vdd vss erta_not" in deck
    assert "xbus_load1_load2 open_bus_load1_load2 bus_load1_out vdd vss erta_not" in deck
    assert "xstage1_load2_load1 open_stage1_load2_load1 stage1_load2_out vdd vss erta_not" in deck


def test_receiver_fanout_leaves_the_path_loads_alone(tmp_path):
    rows = {}
    for fanout in (0, 2):
        chain = paths.resolve("loads", LOAD_STAGES, LOADS, receiver_fanout=fanout)
        folder = tmp_path / str(fanout)
        folder.mkdir()
        sta = paths.parse_sta(paths.run_sta(chain, LOADS, folder), chain)
        rows[fanout] = [(row.edge, row.net, row.printed) for row in paths.check_loads(chain, sta)]
    assert rows[2] == rows[0]
    assert {net for _, net, _ in rows[2]} == {"chain_in", "n1", "bus"}


@pytest.mark.parametrize("fanout", [-1, 1.0, 1.5, True, "1", None])
def test_garbled_receiver_fanout_is_refused(fanout):
    with pytest.raises(paths.PathError, match=r"^receiver_fanout .* is not a whole number of 0 or more"):
        paths.resolve("generic", GENERIC_STAGES, GENERIC, receiver_fanout=fanout)


def test_receiver_fanout_without_receivers_is_refused():
    stages = (paths.Stage("erta_nand", "I1", {"I2": 1}, 0), paths.Stage("erta_einv_low", receivers=0))
    assert paths.resolve("generic", stages, GENERIC, load=0.01, receiver_fanout=0).receiver is None
    with pytest.raises(paths.PathError, match="receiver_fanout 1 but chain generic has no receivers to carry it"):
        paths.resolve("generic", stages, GENERIC, load=0.01, receiver_fanout=1)


# Stage errors

@pytest.mark.parametrize("stages, message", [
    ((paths.Stage("erta_nor", "I1", {"I2": 0}), paths.Stage("erta_einv_low")), "stage 1: no cell erta_nor in"),
    ((paths.Stage("erta_nand", "I3", {"I1": 1}), paths.Stage("erta_einv_low")),
     r"path pin I3 is not an input of erta_nand; its inputs are I1, I2"),
    ((paths.Stage("erta_nand", "I1", {"A": 1}), paths.Stage("erta_einv_low")), "side A is not an input of erta_nand"),
    ((paths.Stage("erta_nand", "I1"), paths.Stage("erta_einv_low")), "no level given for the side inputs I2"),
    ((paths.Stage("erta_nand", "I1", {"I2": 0}), paths.Stage("erta_einv_low")),
     r"sides \{'I2': 0\} do not sensitise I1"),
    ((paths.Stage("erta_nand", "I1", {"I2": 2}), paths.Stage("erta_einv_low")), "side I2=2 is not 0 or 1"),
    ((paths.Stage("erta_nand", "I1", {"I2": True}), paths.Stage("erta_einv_low")), "side I2=True is not 0 or 1"),
    ((paths.Stage("erta_nand", sides={}), paths.Stage("erta_einv_low")), "name the path pin, one of I1, I2"),
    ((paths.Stage("erta_not"), paths.Stage("erta_einv_low", "OE_N")), "path pin OE_N is an enable pin of Q"),
    ((paths.Stage("erta_not"), paths.Stage("erta_einv_low", "D", {"OE_N": 1})), r"sides \{'OE_N': 1\} disable Q"),
    ((paths.Stage("erta_not"), paths.Stage("erta_einv_low", receivers=2)), "give it no receivers of its own"),
    ((paths.Stage("erta_not"), paths.Stage("erta_nand", "I1", {"I2": 1})),
     "stage 2 drives the bus: erta_nand is not a three-state cell"),
    ((paths.Stage("erta_not", receivers=-1), paths.Stage("erta_einv_low")), "receivers -1 is not a count"),
    ((), "chain generic has no stages"),
])
def test_chain_errors_name_what_is_wrong(stages, message):
    with pytest.raises(paths.PathError, match=message):
        paths.resolve("generic", stages, GENERIC)


@pytest.mark.parametrize("middle, enable", [
    (paths.Stage("erta_einv_low"), {"OE_N": 0}),
    (paths.Stage("erta_einv_high", "D", {"EN": 1}), {"EN": 1}),
])
def test_three_state_cell_inside_a_chain_is_enabled_by_its_sides(middle, enable):
    stages = (paths.Stage("erta_not"), middle, paths.Stage("erta_nand", "I1", {"I2": 1}))
    chain = paths.resolve("generic", stages, GENERIC, load=0.01)
    assert chain.bus is None and chain.output == paths.OUTPUT
    assert chain.hops[1].stage == paths.Stage(middle.cell, "D", enable, paths.RECEIVERS)
    assert chain.hops[1].output == "Q" and chain.hops[2].source == "n2"
    assert chain.hops[2].stage.receivers == 0 and chain.hops[2].net == paths.OUTPUT
    pin = next(iter(enable))
    assert f"  {middle.cell} stage2 (.D(n1), .{pin}(stage2_{pin}), .Q(n2));" in paths.verilog(chain)
    assert paths.sta_settings(chain, GENERIC, "generic.v")["ERTA_CASES"] == f"stage2_{pin} {enable[pin]} stage3_I2 1"
    deck = paths.deck(chain, corners.corner(CORNER), Kit(), CASES / "netlist").splitlines()
    # Ports Q D OE_N or Q EN D, then VDD VSS
    tied = "n2 n1 vss" if pin == "OE_N" else "n2 vdd n1"
    assert f"xstage2 {tied} vdd vss {middle.cell}" in deck
    assert "cload chain_out 0 1e-14" in deck


@pytest.mark.parametrize("middle, message", [
    (paths.Stage("erta_einv_low", "D", {"OE_N": 1}), r"stage 2 \(erta_einv_low\): sides \{'OE_N': 1\} disable Q"),
    (paths.Stage("erta_einv_high", "D", {"EN": 0}), r"stage 2 \(erta_einv_high\): sides \{'EN': 0\} disable Q"),
])
def test_three_state_cell_inside_a_chain_that_its_sides_disable_fails(middle, message):
    stages = (paths.Stage("erta_not"), middle, paths.Stage("erta_nand", "I1", {"I2": 1}))
    with pytest.raises(paths.PathError, match=message):
        paths.resolve("generic", stages, GENERIC, load=0.01)


def test_chain_into_a_load_ends_in_a_three_state_cell_without_the_bus():
    chain = paths.resolve("generic", GENERIC_STAGES, GENERIC, load=0.015)
    assert chain.bus is None and chain.hops[-1].net == paths.OUTPUT
    assert paths.net_pins(chain)[paths.OUTPUT] == [("erta_einv_high", "Q")]
    verilog = paths.verilog(chain)
    assert "idle" not in verilog and "bus" not in verilog
    assert "  erta_einv_high stage2 (.D(n1), .EN(stage2_EN), .Q(chain_out));" in verilog


def test_last_stage_into_a_load_may_carry_receivers():
    stages = (paths.Stage("erta_nand", "I1", {"I2": 1}), paths.Stage("erta_not", receivers=2))
    chain = paths.resolve("generic", stages, GENERIC, load=0.015)
    assert paths.net_pins(chain)[paths.OUTPUT] == [("erta_not", "ZN")] + [("erta_not", "I")] * 2
    assert "  erta_not stage2_load2 (.I(chain_out), .ZN());" in paths.verilog(chain)


def test_chain_into_a_load_without_receivers_needs_no_inverter(tmp_path):
    path = tmp_path / "no_inverter.lib"
    path.write_text(GENERIC.read_text().replace('function : "!(I)";', 'function : "I";'))
    stages = (paths.Stage("erta_nand", "I1", {"I2": 1}, 0), paths.Stage("erta_einv_low", receivers=0))
    chain = paths.resolve("generic", stages, path, load=0.01)
    assert chain.receiver is None
    with pytest.raises(paths.PathError, match="no inverter in"):
        paths.resolve("generic", (stages[0], paths.Stage("erta_einv_low")), path)
    with pytest.raises(paths.PathError, match="no inverter in"):
        paths.resolve("generic", (paths.Stage("erta_nand", "I1", {"I2": 1}, 1), stages[1]), path, load=0.01)


@pytest.mark.parametrize("key, value", [
    ("load", -0.01), ("load", 0), ("load", float("nan")), ("load", float("inf")), ("load", "0.01"), ("load", True),
    ("slew", -0.05), ("slew", 0.0), ("slew", float("nan")), ("slew", "0.05"), ("slew", None),
])
def test_chain_load_and_slew_must_be_positive_numbers(key, value):
    with pytest.raises(paths.PathError, match=f"^{key} .* is not a positive"):
        paths.resolve("generic", GENERIC_STAGES, GENERIC, **{key: value})


def test_chain_name_must_be_plain():
    with pytest.raises(paths.PathError, match="is not a plain name"):
        paths.resolve("my chain", GENERIC_STAGES, GENERIC)


def test_named_receiver_missing_from_library_fails():
    with pytest.raises(paths.PathError, match="no cell erta_inv in"):
        paths.resolve("generic", GENERIC_STAGES, GENERIC, "erta_inv")


# Chain files and --stage words

def test_chain_file_gives_the_stages():
    definition = paths.load_chain(CASES / "chain_ci_cells.toml")
    assert definition.name == "chain_ci_cells"
    assert definition.receiver == "sg13g2_inv_1"
    assert definition.stages[0] == paths.Stage("sg13g2_nor2_1", "B", {"A": 0}, 3)
    assert definition.stages[2] == paths.Stage("sg13g2_buf_8", None, {}, 1)
    assert definition.stages[-1] == paths.Stage("sg13g2_ebufn_2")


def test_chain_file_gives_load_and_slew():
    definition = paths.load_chain(CASES / "chain_through_z.toml")
    assert (definition.name, definition.receiver, definition.load, definition.slew) == \
        ("chain_through_z", None, 0.02, 0.05)
    assert paths.load_chain(CASES / "chain_ci_cells.toml").load is None
    assert paths.load_chain(CASES / "chain_ci_cells.toml").slew == paths.SLEW
    # The file's stages leave out what the library gives, and resolve to the through_z chain
    library = paths.ROOT / "build" / "lib" / f"erta_{CORNER}.lib"
    ours = paths.resolve(definition.name, definition.stages, library, load=definition.load, slew=definition.slew)
    assert [hop.stage for hop in ours.hops] == [hop.stage for hop in built_through_z().hops]


def test_chain_file_gives_the_receiver_fanout(tmp_path):
    assert paths.load_chain(CASES / "chain_ci_cells.toml").receiver_fanout == 0
    path = tmp_path / "fanout.toml"
    for value in (0, 3):
        path.write_text(f"receiver_fanout = {value}\n[[stage]]\ncell = 'sg13g2_inv_1'\n")
        assert paths.load_chain(path).receiver_fanout == value


def test_missing_chain_file_fails(tmp_path):
    with pytest.raises(paths.PathError, match="chain file .*none.toml not found"):
        paths.load_chain(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[[stage]\ncell = 'sg13g2_inv_1'\n", "is not valid TOML"),
    ("[[stage]]\ncell = sg13g2_inv_1\n", "is not valid TOML"),
    ("receiver = 'sg13g2_inv_1'\n", "no stages"),
    ("stages = []\n", "unknown key stages"),
    ("[[stage]]\ncell = 'sg13g2_nand2_1'\nside = { B = 1 }\n", "stage 1: unknown key side"),
    ("[[stage]]\npin = 'A'\n", "stage 1: cell must be a cell name"),
    ("[[stage]]\ncell = 'sg13g2_nand2_1'\nsides = { B = true }\n", "sides must be a table of pin levels"),
    ("[[stage]]\ncell = 'sg13g2_inv_1'\nreceivers = '3'\n", "receivers must be a whole number"),
    ("name = 7\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "name and receiver must be strings"),
    ("load = -0.02\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"load -0.02 is not a positive capacitance in pF"),
    ("load = '20fF'\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"load '20fF' is not a positive capacitance in pF"),
    ("load = 0\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"load 0 is not a positive capacitance in pF"),
    ("load = nan\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"load nan is not a positive capacitance in pF"),
    ("slew = -0.05\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"slew -0.05 is not a positive time in ns"),
    ("slew = 'fast'\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"slew 'fast' is not a positive time in ns"),
    ("slew = false\n[[stage]]\ncell = 'sg13g2_inv_1'\n", r"slew False is not a positive time in ns"),
    ("loads = 0.02\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "unknown key loads"),
    ("receiver_fanout = -1\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "receiver_fanout -1 is not a whole number"),
    ("receiver_fanout = 1.5\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "receiver_fanout 1.5 is not a whole number"),
    ("receiver_fanout = '1'\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "receiver_fanout '1' is not a whole number"),
    ("receiver_fanout = true\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "receiver_fanout True is not a whole number"),
    ("receiver_fanouts = 1\n[[stage]]\ncell = 'sg13g2_inv_1'\n", "unknown key receiver_fanouts"),
])
def test_garbled_chain_file_fails(tmp_path, text, message):
    path = tmp_path / "chain.toml"
    path.write_text(text)
    with pytest.raises(paths.PathError, match=message):
        paths.load_chain(path)


def test_stage_words():
    assert paths.parse_stage(["sg13g2_o21ai_1", "B1", "A1=1", "A2=0", "receivers=3"]) == \
        paths.Stage("sg13g2_o21ai_1", "B1", {"A1": 1, "A2": 0}, 3)
    assert paths.parse_stage(["sg13g2_ebufn_2"]) == paths.Stage("sg13g2_ebufn_2")


@pytest.mark.parametrize("words, message", [
    (["sg13g2_nand2_1", "A", "B"], "two path pins, A and B"),
    (["sg13g2_nand2_1", "A", "B=high"], "B=high is not a side level"),
    (["sg13g2_nand2_1", "A", "B=1", "B=0"], "side B given twice"),
    (["sg13g2_nand2_1", "receivers=many"], "receivers=many is not a whole number"),
    (["sg13g2_nand2_1", "receivers=\u00b2"], "receivers=\u00b2 is not a whole number"),
])
def test_bad_stage_words_fail(words, message):
    with pytest.raises(paths.PathError, match=message):
        paths.parse_stage(words)


@pytest.mark.parametrize("option, value, message", [
    ("--load", "-0.02", "'-0.02' is not a positive capacitance in pF"),
    ("--load", "20fF", "'20fF' is not a positive capacitance in pF"),
    ("--load", "0", "'0' is not a positive capacitance in pF"),
    ("--slew", "-0.05", "'-0.05' is not a positive time in ns"),
    ("--slew", "fast", "'fast' is not a positive time in ns"),
    ("--slew", "nan", "'nan' is not a positive time in ns"),
])
def test_garbled_load_or_slew_on_the_command_line_is_refused(capsys, option, value, message):
    with pytest.raises(SystemExit) as stop:
        paths.main(["--corner", CORNER, f"{option}={value}", "--stage", "sg13g2_inv_1", "--stage", "sg13g2_ebufn_2"])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("value", ["-1", "1.5", "one", "", " 1", "\u00b2"])
def test_garbled_receiver_fanout_on_the_command_line_is_refused(capsys, value):
    with pytest.raises(SystemExit) as stop:
        paths.main(["--corner", CORNER, f"--receiver-fanout={value}", "--chain", "receivers_2"])
    assert stop.value.code == 2
    assert f"{value!r} is not a whole number of 0 or more" in capsys.readouterr().err


def test_command_line_receiver_fanout_reaches_the_check(monkeypatch):
    calls = []

    def check(*given, **keywords):
        calls.append(keywords["receiver_fanout"])
        raise paths.PathError("not run")

    monkeypatch.setattr(paths, "check", check)
    for argv in (["--chain", "receivers_3"], ["--chain", "receivers_3", "--receiver-fanout", "0"],
                 ["--chain", "receivers_2_open", "--receiver-fanout", "2"], ["--chain", "through_z"],
                 ["--stage", "sg13g2_inv_1", "--stage", "sg13g2_ebufn_2", "--receiver-fanout", "1"]):
        assert paths.main(["--corner", CORNER, *argv]) == 2
    assert calls == [1, 0, 2, 0, 1]


def test_command_line_load_and_slew_reach_the_check(monkeypatch):
    calls = []

    def check(*given, **keywords):
        calls.append(given)
        raise paths.PathError("not run")

    monkeypatch.setattr(paths, "check", check)
    for argv in (["--chain", "through_z"], ["--chain", "through_z", "--slew", "0.1"], ["--load", "0.03"],
                 ["--chain-file", str(CASES / "chain_through_z.toml"), "--load", "0.04"]):
        assert paths.main(["--corner", CORNER, *argv]) == 2
    assert [call[1] for call in calls] == ["through_z", "through_z", "ci", "chain_through_z"]
    assert [call[-2:] for call in calls] == [(0.02, 0.05), (0.02, 0.1), (0.03, paths.SLEW), (0.04, 0.05)]


@pytest.mark.parametrize("words", [["--chain", "ci"], []])
def test_name_without_a_chain_of_ones_own_is_refused(capsys, words):
    with pytest.raises(SystemExit) as stop:
        paths.main(["--corner", CORNER, "--name", "mine", *words])
    assert stop.value.code == 2
    assert "--name renames a chain given by --stage or --chain-file" in capsys.readouterr().err


def test_netlist_ports_follow_the_comments_of_an_aged_netlist(tmp_path):
    path = tmp_path / "sg13g2_inv_1.sp"
    path.write_text("* sg13g2_inv_1 aged to 10y\n*\n* device  type\n.subckt sg13g2_inv_1 VDD VSS A Y\n.ends\n")
    assert paths._ports(path) == ("sg13g2_inv_1", ["VDD", "VSS", "A", "Y"])


@pytest.mark.parametrize("text", ["* only comments\n*\n", "", "XP0 Y A VDD VDD sg13_lv_pmos\n.subckt sg13g2_inv_1 A Y\n"])
def test_netlist_without_a_leading_subckt_line_fails(tmp_path, text):
    path = tmp_path / "sg13g2_inv_1.sp"
    path.write_text(text)
    with pytest.raises(paths.PathError, match="does not begin with a .subckt line"):
        paths._ports(path)
