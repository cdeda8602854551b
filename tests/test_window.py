"""The transient window that ends where the output settles, against long windows and two steps (DR14)."""

import pytest

from erta import corners
from erta.characterise import job as arc
from erta.characterise.deck import arc_deck
from erta.characterise.planning import plan
from erta.kit import Kit
from erta.spice.pool import Pool

CORNER = "slow_1p08V_125C"
SLEW = 18.6e-12
# The heaviest load of each cell's grid at this corner
HEAVY = {"sg13g2_inv_1": 300e-15, "sg13g2_buf_8": 2.4e-12}
# Against the long window, and between a 2 ps and a 10 ps step
WINDOW_SHARE = 0.02
STEP_SHARE = 0.01


def make_job(cell, load, step=0.0):
    kit, corner = Kit(), corners.corner(CORNER)
    header, info = kit.header(corner), kit.cell(corner, cell)
    state = plan(info)[0]
    deck = arc_deck(info.name, corner, kit, kit.subckt(info.name), kit.subckt_ports(info.name), state.pin,
                    state.output, state.levels, "reltol=1e-4")
    return arc.ArcJob(f"{cell} {state.key} at {CORNER}", deck, [(SLEW, load)], corner.vdd,
                      state.sense == "positive_unate", header.thresholds, header.slew_derate, load, step=step)


def long_window(sim, job):
    """Energy of each output edge over a window twenty times the settled one, with the same leakage."""
    sim.circuit(job.deck)
    try:
        leakage = arc.end_leakage(sim, job)
        short = arc.run_point(sim, job, SLEW, job.max_load, leakage=leakage)
        found = {}
        for level in (0, 1):
            rising = arc.output_rising(job, level)
            edge = "rise" if rising else "fall"
            edge_ramp = arc.ramp(SLEW, job.thresholds, job.derate, "rise" if level == 0 else "fall")
            stop = arc.FIRST_EDGE + edge_ramp + 20 * short[f"delay_{edge}"] + 20 * short[f"slew_{edge}"]
            pwl = arc._source(job, level, edge_ramp)
            sim.command("alter @vin[pwl] = [ " + " ".join(f"{value:.6g}" for value in pwl) + " ]")
            sim.command(f"alter cload = {job.max_load:.6g}")
            sim.command(f"tran 2p {stop:.6g} 0 2p")
            time, output = sim.vector("time"), sim.vector("v(out)")
            energy = arc.energy(time, sim.vector("vvdd#branch"), job.vdd, arc.FIRST_EDGE, time[-1], leakage[1 - level])
            if rising:
                energy += job.max_load * (job.vdd - output[-1]) * job.vdd - job.max_load * job.vdd ** 2
            found[edge] = energy
            sim.clear()
        return short, found
    finally:
        sim.remove_circuit()


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    kit = Kit()
    with Pool(tmp_path_factory.mktemp("window"), 2, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as started:
        yield started


@pytest.mark.parametrize("cell", sorted(HEAVY))
def test_energy_at_settling_matches_a_long_window(pool, cell):
    ((short, long),) = pool.map(long_window, [make_job(cell, HEAVY[cell])])
    for edge in ("rise", "fall"):
        assert short[f"energy_{edge}"] == pytest.approx(long[edge], rel=WINDOW_SHARE), edge


def test_energy_does_not_move_with_the_step(pool):
    fine, coarse = pool.map(arc.run_job, [make_job("sg13g2_inv_1", HEAVY["sg13g2_inv_1"], step)
                                          for step in (2e-12, 10e-12)])
    for edge in ("rise", "fall"):
        assert coarse[0][f"energy_{edge}"] == pytest.approx(fine[0][f"energy_{edge}"], rel=STEP_SHARE), edge
