import numpy as np
import pytest

from erta.characterise.measure import (DRIVEN_MINIMUM, RAMP_END, SETTLED, MeasureError, NotFinished, charge, crossing,
                                      integral, output_edge, ramp_charge, ramp_end, release_edge, settled_time)

THRESHOLDS = {f"{key}_{edge}": value for key, value in (
    ("input_threshold_pct", 0.5), ("output_threshold_pct", 0.5),
    ("slew_lower_threshold_pct", 0.2), ("slew_upper_threshold_pct", 0.8)) for edge in ("rise", "fall")}


def ramp(start, length, stop=10e-9, vdd=1.0, rising=True, points=2001):
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, vdd * (share if rising else 1 - share)


def test_crossing_interpolates_between_samples():
    time, volts = np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.4, 1.0])
    assert crossing(time, volts, 0.7, True, 0, 2) == pytest.approx(1.5)


def test_crossing_just_inside_window():
    time, volts = ramp(1e-9, 2e-9)
    assert crossing(time, volts, 0.999, True, 0, 2.999e-9 + 1e-12) == pytest.approx(2.998e-9, rel=1e-3)


def test_crossing_just_past_window_fails():
    time, volts = ramp(1e-9, 2e-9)
    with pytest.raises(MeasureError):
        crossing(time, volts, 0.999, True, 0, 2.99e-9)


def test_missing_crossing_fails():
    time, volts = ramp(1e-9, 2e-9)
    with pytest.raises(MeasureError):
        crossing(time, volts, 0.5, False, 0, 10e-9)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True, 0, 2)


def test_negative_delay_is_kept():
    # The output crosses its threshold 0.1 ns before the input reaches its own.
    time, volts = ramp(1.0e-9, 1e-9)
    edge = output_edge(time, volts, 1.0, True, 1.6e-9, 0.5e-9, 10e-9, THRESHOLDS, 1.0)
    assert edge.delay == pytest.approx(-0.1e-9, abs=1e-12)
    assert edge.slew == pytest.approx(0.6e-9, rel=1e-3)


def test_falling_edge_and_derate():
    time, volts = ramp(2e-9, 1e-9, rising=False)
    edge = output_edge(time, volts, 1.0, False, 2e-9, 1e-9, 10e-9, THRESHOLDS, 0.5)
    assert edge.delay == pytest.approx(0.5e-9, rel=1e-3)
    assert edge.slew == pytest.approx(1.2e-9, rel=1e-3)


def test_unsettled_edge_is_not_finished():
    time, volts = ramp(2e-9, 20e-9)
    with pytest.raises(NotFinished):
        output_edge(time, volts, 1.0, True, 2e-9, 1e-9, 10e-9, THRESHOLDS, 1.0)


def test_charge_of_constant_current():
    time = np.linspace(0, 1e-9, 11)
    assert charge(time, np.full(11, 2e-6), 0, 1e-9) == pytest.approx(2e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        charge(time, np.full(11, 2e-6), 2e-9, 3e-9)


def test_integral_bounds_fall_between_samples():
    # A constant current between bounds that lie off the samples, on grids of three spacings
    for count in (3, 11, 101):
        time = np.linspace(0, 1, count)
        assert integral(time, np.full(count, 2.0), 0.15, 0.85) == pytest.approx(1.4, rel=1e-12)


def test_integral_outside_the_waveform_or_garbled_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        integral(time, time, 0.5e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        integral(time, time[:-1], 0, 1e-9)
    with pytest.raises(MeasureError):
        integral(time, time, 0.6e-9, 0.5e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_settled_time_is_the_crossing_into_the_band(rising):
    time = np.linspace(0, 1e-9, 1001)
    volts = np.clip(time / 0.5e-9, 0, 1)
    volts = volts if rising else 1 - volts
    assert settled_time(time, volts, 1.0, rising, 0, 1e-9) == pytest.approx((1 - SETTLED) * 0.5e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        settled_time(time, volts, 1.0, not rising, 0, 1e-9)


# Input charge while the ramp runs

def ramp_bench(rising, pulse_at, reach=1.0):
    """An input ramp over 0.5 ns to 1.5 ns charging 2 fF, and a 1 fC pulse of 10 ps at pulse_at. reach is
    the share of the swing the source gets to."""
    time = np.linspace(0, 2e-9, 20001)
    share = reach * np.clip((time - 0.5e-9) / 1e-9, 0, 1)
    volts = share if rising else 1 - share
    current = np.where((time >= 0.5e-9) & (time <= 1.5e-9), 2e-15 / 1e-9, 0.0)
    current = current + np.where((time >= pulse_at) & (time < pulse_at + 10e-12), 1e-15 / 10e-12, 0.0)
    return time, volts, (current if rising else -current)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_ends_within_its_share_of_the_end_rail(rising):
    time, volts, _ = ramp_bench(rising, 0.0)
    assert ramp_end(time, volts, 1.0, rising, 0.5e-9, 2e-9) == pytest.approx(1.5e-9 - RAMP_END * 1e-9, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_just_inside_the_ramp_counts(rising):
    end = 1.5e-9 - RAMP_END * 1e-9
    time, volts, current = ramp_bench(rising, end - 12e-12)
    assert ramp_charge(time, current, volts, 1.0, rising, 0.5e-9, 2e-9) == pytest.approx(3e-15, rel=1e-2, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_just_past_the_ramp_does_not_count(rising):
    end = 1.5e-9 - RAMP_END * 1e-9
    time, volts, current = ramp_bench(rising, end + 1e-12)
    assert ramp_charge(time, current, volts, 1.0, rising, 0.5e-9, 2e-9) == pytest.approx(2e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_that_stops_short_of_its_rail_fails(rising):
    # Twice RAMP_END short of the rail, so the end is never crossed
    time, volts, current = ramp_bench(rising, 0.0, reach=1 - 2 * RAMP_END)
    with pytest.raises(MeasureError, match="input ramp has no end"):
        ramp_charge(time, current, volts, 1.0, rising, 0.5e-9, 2e-9)


def test_ramp_that_ends_after_the_window_fails():
    time, volts, current = ramp_bench(True, 0.0)
    with pytest.raises(MeasureError, match="input ramp has no end"):
        ramp_charge(time, current, volts, 1.0, True, 0.5e-9, 1.4e-9)


def test_ramp_in_the_other_direction_fails():
    time, volts, current = ramp_bench(False, 0.0)
    with pytest.raises(MeasureError, match="input ramp has no end"):
        ramp_charge(time, current, volts, 1.0, True, 0.5e-9, 2e-9)


def test_missing_or_garbled_input_waveform_fails():
    time, volts, current = ramp_bench(True, 0.0)
    with pytest.raises(MeasureError, match="input ramp has no end"):
        ramp_charge(time, current, np.array([]), 1.0, True, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="input ramp has no end"):
        ramp_charge(time, current, volts[:-1], 1.0, True, 0.5e-9, 2e-9)


# Released three-state output: the pull switches on at 100 ps, the output sits at `level` until 140 ps and then
# moves toward the other rail at 1 V/ns; the held copy carries 100 uA until 50 ps and none from 250 ps on.
THRESHOLD = 100e-12


def released(rising=False, level=None, current=1e-4, stop=2e-9, points=20001):
    time = np.linspace(0, stop, points)
    start = (0.0 if rising else 1.0) if level is None else level
    moved = np.clip(time - 140e-12, 0, None) * 1e9
    volts = start + moved if rising else start - moved
    held = current * np.clip(1 - (time - 50e-12) / 200e-12, 0, 1)
    return time, np.clip(volts, -0.2, 1.2), -held if rising else held


@pytest.mark.parametrize("rising", [False, True])
def test_release_delay_and_transition(rising):
    time, volts, held = released(rising)
    found = release_edge(time, volts, held, 1.0, rising, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0)
    # 40 ps still, then 100 mV at 1 V/ns; the current is at 80% 40 ps after 50 ps and at 20% 160 ps after
    assert found.delay == pytest.approx(140e-12, abs=0.1e-12)
    assert found.slew == pytest.approx(120e-12, abs=0.1e-12)


def test_release_transition_takes_the_derate():
    time, volts, held = released()
    assert release_edge(time, volts, held, 1.0, False, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 0.5).slew == \
        pytest.approx(240e-12, abs=0.2e-12)


def test_release_transition_takes_the_slew_thresholds_of_the_edge():
    time, volts, held = released()
    shares = {**THRESHOLDS, "slew_lower_threshold_pct_fall": 0.1, "slew_upper_threshold_pct_fall": 0.9}
    # 90% at 20 ps and 10% at 180 ps after the current starts to fall
    assert release_edge(time, volts, held, 1.0, False, THRESHOLD, 50e-12, time[-1], shares, 1.0).slew == \
        pytest.approx(160e-12, abs=0.1e-12)


@pytest.mark.parametrize("rising, level", [(False, 1.05), (True, -0.05), (False, 0.95), (True, 0.05)])
def test_release_delay_runs_from_where_the_output_is_when_the_pull_switches_on(rising, level):
    time, volts, held = released(rising, level)
    assert release_edge(time, volts, held, 1.0, rising, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0).delay == pytest.approx(
        140e-12, abs=0.1e-12)


@pytest.mark.parametrize("rising, level", [(False, 0.899), (True, 0.101), (False, 1.101)])
def test_release_output_just_past_a_tenth_of_vdd_off_its_rail_fails(rising, level):
    time, volts, held = released(rising, level)
    with pytest.raises(MeasureError, match="more than 10% of VDD"):
        release_edge(time, volts, held, 1.0, rising, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0)


def test_release_edge_given_the_wrong_direction_fails():
    time, volts, held = released(rising=False)
    with pytest.raises(MeasureError, match="more than 10% of VDD"):
        release_edge(time, volts, held, 1.0, True, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0)


def test_release_that_has_not_moved_far_enough_is_not_finished():
    time, volts, held = released()
    with pytest.raises(NotFinished, match="release not complete"):
        release_edge(time, volts, held, 1.0, False, THRESHOLD, 50e-12, 230e-12, THRESHOLDS, 1.0)


def test_held_current_that_never_falls_is_not_finished():
    time, volts, _ = released()
    with pytest.raises(NotFinished, match="release not complete"):
        release_edge(time, volts, np.full_like(time, 1e-4), 1.0, False, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0)


@pytest.mark.parametrize("current, fails", [(DRIVEN_MINIMUM * 0.99, True), (DRIVEN_MINIMUM * 1.01, False)])
def test_held_copy_just_below_its_minimum_current_fails(current, fails):
    time, volts, held = released(current=current)
    if fails:
        with pytest.raises(MeasureError, match="held copy carries"):
            release_edge(time, volts, held, 1.0, False, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0)
    else:
        assert release_edge(time, volts, held, 1.0, False, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0).slew > 0


def test_held_current_that_falls_before_the_threshold_keeps_its_transition():
    # An aged pull-up can let go before the enable pin reaches its threshold; the transition does not care
    time, volts, held = released()
    found = release_edge(time, volts, held, 1.0, False, 240e-12, 50e-12, time[-1], THRESHOLDS, 1.0)
    assert found.slew == pytest.approx(120e-12, abs=0.1e-12)


@pytest.mark.parametrize("cut", ["volts", "current"])
def test_release_garbled_waveforms_fail(cut):
    time, volts, held = released()
    waves = {"volts": volts, "current": held}
    waves[cut] = waves[cut][:-1]
    with pytest.raises(MeasureError, match="unequal lengths"):
        release_edge(time, waves["volts"], waves["current"], 1.0, False, THRESHOLD, 50e-12, time[-1], THRESHOLDS, 1.0)
