import numpy as np
import pytest

from erta import corners
from erta.characterise import job as arc
from erta.characterise.planning import plan_cell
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
