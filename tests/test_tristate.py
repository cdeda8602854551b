import numpy as np
import pytest

from erta import corners
from erta.characterise import job as arc
from erta.characterise.deck import arc_deck
from erta.characterise.planning import OPTIONS, netlist_ports, plan_cell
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
