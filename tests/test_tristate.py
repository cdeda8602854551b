from dataclasses import dataclass

import numpy as np
import pytest

from erta import corners
from erta.characterise import job as arc
from erta.characterise import simulation
from erta.characterise.deck import arc_deck
from erta.characterise.figures import LEFT_OUT, left_out
from erta.characterise.measure import SETTLED, MeasureError, crossing
from erta.characterise.planning import OPTIONS, netlist_ports, plan_cell
from erta.characterise.run import planned, session_at
from erta.kit import Kit
from erta.spice.ngspice import SpiceError
from erta.spice.pool import Pool
from erta.units import Units

from test_job import THRESHOLDS


def enable_benches():
    kit, corner = Kit(), corners.corner("slow_1p08V_125C")
    info = kit.cell(corner, "sg13g2_ebufn_2")
    run = plan_cell(info, corner, kit, kit.subckt(info.name), Units.read(kit.liberty(corner)))
    header = kit.header(corner)
    jobs = [arc.ArcJob(bench.label, bench.deck, [(100e-12, 5e-15)], corner.vdd, bench.rising, header.thresholds,
                       header.slew_derate, max(run.loads), bench.kind, bench.start_level, bench.edge)
            for bench in run.benches.values() if bench.kind == "enable"]
    return kit, jobs


def test_enable_bench_starts_at_the_opposite_rail(tmp_path):
    kit, jobs = enable_benches()
    assert sorted(job.edge for job in jobs) == ["fall", "rise"]
    with Pool(tmp_path, 1, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        results = pool.map(arc.run_job, jobs)
    for job, (result,) in zip(jobs, results):
        assert result["start_offset"] <= arc.ENABLE_START, job.name
        assert result[f"delay_{job.edge}"] > 0


def inner_start(sim, job):
    """net2 and Z of sg13g2_ebufn_2 at the last point of an analysis with TE_B held high."""
    deck, vdd, analysis = job
    sim.circuit(deck)
    try:
        sim.command(f"alter @vin[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]")
        sim.command(analysis)
        return float(sim.vector("v(xdut.net2)")[-1]), float(sim.vector("v(out)")[-1])
    finally:
        sim.remove_circuit()


def test_enable_rise_starts_from_the_settled_inner_node(tmp_path):
    # With A high, net2 (between XP2 and XP3) follows Z down only until XP3 goes subthreshold, and then
    # drains for about 10 us at -40 C. Our edge must start from the settled level, the slowest start,
    # and not from a floating Z pulled low shortly before, which was 4.8 ps faster at 1574 ps, 23.36 fF.
    kit, corner = Kit(), corners.corner("fast_1p32V_m40C")
    info = kit.cell(corner, "sg13g2_ebufn_2")
    run = plan_cell(info, corner, kit, kit.subckt(info.name), Units.read(kit.liberty(corner)))
    deck = next(bench.deck for bench in run.benches.values() if bench.kind == "enable" and bench.edge == "rise")
    netlist = kit.subckt(info.name)
    floating = arc_deck(info.name, corner, kit, netlist, netlist_ports(netlist, info.name), "TE_B", "Z", {"A": 1},
                        OPTIONS)
    end = floating.index(".end")
    held = floating[:end] + ["vhold out 0 0"] + floating[end:]
    jobs = [(deck, corner.vdd, f"tran 1p {arc.FIRST_EDGE:g}"), (held, corner.vdd, "op"), (floating, corner.vdd, "op")]
    with Pool(tmp_path, 1, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        (ours, z), (settled, _), (loose, _) = pool.map(inner_start, jobs)
    assert abs(z) <= arc.ENABLE_START
    assert abs(ours - settled) <= 5e-3
    assert loose - settled > 0.3


class DriftingSpice:
    """An enable bench whose output has drifted 50 mV off the rail before the edge."""

    def __init__(self):
        self.pwl = None

    def command(self, text):
        if text.startswith("alter @vin[pwl]"):
            self.pwl = [float(value) for value in text.split("[", 2)[2].strip(" ]").split()]
        if text.startswith("tran"):
            self.stop = float(text.split()[2])
        return []

    def vector(self, name):
        time = np.linspace(0, self.stop, 20001)
        if name == "time":
            return time
        if name == "v(out)":
            return np.clip(0.05 + (time - 0.2e-9) / 0.2e-9, 0.05, 1.0)
        return np.zeros_like(time)

    def clear(self):
        pass

    def log_tail(self, count=20):
        return []


def test_enable_bench_that_starts_off_the_rail_fails():
    job = arc.ArcJob("sg13g2_ebufn_2 enable rise", [], [(100e-12, 5e-15)], 1.0, False, THRESHOLDS, 1.0, 0.6e-12,
                     "enable", 1, "rise")
    with pytest.raises(SpiceError, match="waits at 0.05 V"):
        arc.run_point(DriftingSpice(), job, 100e-12, 5e-15)


# Left-out enable tables, checked at the points where signoff's arcs check missed them: (corner, slew, load)
MISSED_AT = {"sg13g2_ebufn_2": [("slow_1p08V_125C", 2196e-12, 7.5e-15)]}
LONG_HOLD = 10e-6
SHORT_HOLD = 1.7e-9
AGREEMENT = 0.05
AGREEMENT_FLOOR = 2e-12
SHORT_HOLD_GAIN = 0.02


def left_out_enable_tables(path=LEFT_OUT):
    """(cell, corner, table, edge, slew, load) of every three_state_enable table left out."""
    found = []
    for cell, entries in sorted(left_out(path).items()):
        for table, edge in sorted(entries):
            if "three_state_enable" not in table.split():
                continue
            if cell not in MISSED_AT:
                raise LookupError(f"{cell}: {table} {edge} is left out but has no point to check")
            found += [(cell, corner, table, edge, slew, load) for corner, slew, load in MISSED_AT[cell]]
    return found


def benches_of_table(run, table, edge):
    """The enable benches behind one edge of a table, for an arc's default table or a group's own."""
    found = [bench for bench in run.benches.values() if bench.kind == "enable" and bench.edge == edge
             and (bench.label == table or bench.label.split(" when ")[0] == f"{table} {edge}")]
    if not found:
        raise LookupError(f"{run.info.name}: no enable bench for {table} {edge}")
    return found


def agrees(value, reference):
    return abs(value - reference) <= max(AGREEMENT * abs(reference), AGREEMENT_FLOOR)


@dataclass
class HeldEdge:
    """An enable bench whose output starts floating, is pulled to its start rail for the hold and released."""
    deck: list
    vdd: float
    edge: str
    hold: float
    ramp: float
    settle: float
    load: float
    step: float
    thresholds: dict
    derate: float


def held_deck(job, start, stop):
    rail = 0.0 if job.edge == "rise" else job.vdd
    begin = job.vdd - rail

    # ngspice keeps one largest step for a whole transient, and 10 us at the edge's step takes 500k points
    # (a minute). We put a corner on the enable pin's source at every step of the edge instead, because
    # ngspice ends a time step at each corner, and the hold runs on coarse steps.
    grid = start + job.step * np.arange(int(np.ceil((stop - start) / job.step)) + 1)
    corners = np.union1d(grid[abs(grid - start - job.ramp) > job.step / 10], [start + job.ramp])
    levels = np.interp(corners, [start, start + job.ramp], [begin, rail])
    source = [f"vin in 0 pwl(0 {begin:.12g}"] + [f"+ {time:.12g} {level:.12g}" for time, level in zip(corners, levels)]

    replaced = {"vin ": source + ["+ )"], "cload ": [f"cload out 0 {job.load:.6g}"], ".ic ": []}
    lines = []
    for line in job.deck:
        prefix = next((prefix for prefix in replaced if line.startswith(prefix)), None)
        if prefix is None:
            lines.append(line)
            continue
        lines += replaced.pop(prefix)
    if replaced or ".end" not in lines:
        raise ValueError(f"enable bench lacks {', '.join(replaced) or '.end'}")

    end = lines.index(".end")
    pull = [f"vpullon pullon 0 pwl(0 0 {arc.PULL_RISE:.12g} 1 {job.hold:.12g} 1 {job.hold + arc.PULL_RISE:.12g} 0)",
            f"bpull out 0 i=v(pullon)*(v(out)-{rail:g})/{arc.PULL_OHMS:g}"]
    return lines[:end] + pull + lines[end:]


def held_edge(sim, job):
    """Delay and slew of the enable edge after the hold, from the enable pin's threshold to the output's."""
    start = job.hold + arc.FIRST_EDGE
    stop = start + job.ramp + job.settle
    sim.circuit(held_deck(job, start, stop))
    try:
        sim.command(f"tran {stop / 50:.6g} {stop:.6g}")
        time, pin, output = sim.vector("time"), sim.vector("v(in)"), sim.vector("v(out)")
    finally:
        sim.remove_circuit()

    edge = job.edge
    rising = edge == "rise"
    rail, final = (0.0, job.vdd) if rising else (job.vdd, 0.0)
    waiting = float(np.interp(start, time, output))
    if abs(waiting - rail) > arc.ENABLE_START:
        raise MeasureError(f"output waits at {waiting:.4g} V after the hold, not at {rail:g} V")
    if abs(output[-1] - final) > SETTLED * job.vdd:
        raise MeasureError(f"output ends at {output[-1]:.4g} V, not at {final:g} V")

    input_edge = "fall" if rising else "rise"
    crossed = crossing(time, pin, job.thresholds[f"input_threshold_pct_{input_edge}"] * job.vdd, not rising,
                       start, stop)
    middle = crossing(time, output, job.thresholds[f"output_threshold_pct_{edge}"] * job.vdd, rising, start, stop)
    lower = job.thresholds[f"slew_lower_threshold_pct_{edge}"] * job.vdd
    upper = job.thresholds[f"slew_upper_threshold_pct_{edge}"] * job.vdd
    first, second = (lower, upper) if rising else (upper, lower)
    early = crossing(time, output, first, rising, start, stop)
    late = crossing(time, output, second, rising, early, stop)
    return {f"delay_{edge}": middle - crossed, f"slew_{edge}": (late - early) / job.derate}


def test_left_out_enable_rise_agrees_with_a_long_hold(tmp_path):
    # signoff's arcs check pulls Z low for only about 1.7 ns before the enable edge, so a table it misses for
    # that reason is left out and checked here. At the point where it missed, our bench must agree with a
    # start held 10 us, and a 1.7 ns hold must come out more than 2% faster, or this check could not see
    # the effect it stands in for.
    tables = left_out_enable_tables()
    assert tables, "config/left_out.toml leaves out no three_state_enable table, so nothing stands in here"
    kit = Kit()
    for cell, corner_name, table, edge, slew, load in tables:
        corner, place, header, _, (run,) = planned(corner_name, [cell], tmp_path / corner_name, kit, None, None)
        benches = benches_of_table(run, table, edge)
        with session_at(corner, place, kit, header, 1, print, Pool) as session:
            simulation.output_capacitance([run], session)
            simulation.simulate([run], [(run, bench, [(slew, load)]) for bench in benches], session)
            if run.error:
                pytest.fail(run.error)

            input_edge = "fall" if edge == "rise" else "rise"
            ramp = arc.ramp(slew, header.thresholds, header.slew_derate, input_edge)
            settle = arc.settle_time(ramp, ramp, load, max(run.loads), "enable")
            jobs = [HeldEdge(bench.deck, corner.vdd, edge, hold, ramp, settle, load,
                             bench.results[(slew, load)]["step"], header.thresholds, header.slew_derate)
                    for bench in benches for hold in (LONG_HOLD, SHORT_HOLD)]
            held = session.pool.map(held_edge, jobs)

        for number, bench in enumerate(benches):
            ours, long, short = bench.results[(slew, load)], held[2 * number], held[2 * number + 1]
            figures = f"{cell} {bench.label} at {corner_name}, {slew * 1e12:g} ps, {load * 1e15:g} fF: " + ", ".join(
                f"{name} {values[f'delay_{edge}'] * 1e12:.2f} ps and {values[f'slew_{edge}'] * 1e12:.2f} ps"
                for name, values in (("ours", ours), ("10 us hold", long), ("1.7 ns hold", short)))
            print(figures)
            for measure in (f"delay_{edge}", f"slew_{edge}"):
                assert agrees(ours[measure], long[measure]), figures
            assert short[f"delay_{edge}"] < (1 - SHORT_HOLD_GAIN) * long[f"delay_{edge}"], figures


@pytest.mark.parametrize("value, reference, agreed", [
    (104.9e-12, 100e-12, True), (105.1e-12, 100e-12, False), (94.9e-12, 100e-12, False),
    (11.9e-12, 10e-12, True), (12.1e-12, 10e-12, False), (7.9e-12, 10e-12, False),
    (float("nan"), 100e-12, False), (100e-12, float("nan"), False)])
def test_agreement_takes_the_larger_of_five_percent_and_two_picoseconds(value, reference, agreed):
    assert agrees(value, reference) == agreed


def test_left_out_enable_table_without_a_point_fails(tmp_path):
    path = tmp_path / "left_out.toml"
    entry = '[[table]]\ncell = "{}"\ntable = "{}"\nedge = "rise"\n'
    path.write_text(entry.format("sg13g2_ebufn_2", "TE_B->Z three_state_enable")
                    + entry.format("erta_test_ebuf", "A->Z combinational"))
    assert left_out_enable_tables(path) == [("sg13g2_ebufn_2", "slow_1p08V_125C", "TE_B->Z three_state_enable",
                                             "rise", 2196e-12, 7.5e-15)]
    path.write_text(entry.format("erta_test_ebuf", "TE_B->Z three_state_enable"))
    with pytest.raises(LookupError, match="no point to check"):
        left_out_enable_tables(path)


def test_left_out_table_without_an_enable_bench_fails():
    kit, corner = Kit(), corners.corner("slow_1p08V_125C")
    info = kit.cell(corner, "sg13g2_ebufn_2")
    run = plan_cell(info, corner, kit, kit.subckt(info.name), Units.read(kit.liberty(corner)))
    assert [bench.label for bench in benches_of_table(run, "TE_B->Z three_state_enable", "rise")] == \
        ["TE_B->Z three_state_enable rise when A"]
    assert [bench.label for bench in benches_of_table(run, "TE_B->Z three_state_enable rise when A", "rise")] == \
        ["TE_B->Z three_state_enable rise when A"]
    for table, edge in (("TE_B->Z three_state_disable", "rise"), ("A->Z three_state_enable", "rise")):
        with pytest.raises(LookupError, match="no enable bench"):
            benches_of_table(run, table, edge)


def test_held_deck_needs_the_lines_it_replaces():
    job = HeldEdge(["* bench", "vin in 0 pwl(0 0 1n 0 2n 1)", "cload out 0 1f", ".end"], 1.0, "rise", 1e-9,
                   100e-12, 1e-9, 5e-15, 20e-12, THRESHOLDS, 1.0)
    with pytest.raises(ValueError, match="lacks .ic"):
        held_deck(job, 1.05e-9, 2.15e-9)
