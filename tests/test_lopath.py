import numpy as np
import pytest

from texwur import lopath
from texwur.measure import MeasurementError

VDD = 1.7
F_LO = 1.15e9
PERIOD = 1 / F_LO


def square(t, delay, period=PERIOD, duty=0.5, edge=30e-12, vdd=VDD):
    """Linear-edged square wave, rising through vdd/2 at delay plus whole periods."""
    position = ((t - delay + 0.25 * period) % period) - 0.25 * period
    up = np.clip(position / edge + 0.5, 0, 1)
    down = np.clip((duty * period - position) / edge + 0.5, 0, 1)
    return vdd * np.minimum(up, down)


def quadrature(cycles=120, lag=0.25, period=PERIOD):
    t = np.arange(0, cycles * period, period / 400)
    return t, square(t, 0.1 * period, period), square(t, (0.1 + lag) * period, period)


# DIVIDER

def test_divider_in_quadrature_passes():
    t, i, q = quadrature()
    failures, cycles = lopath.divider_failures(t, i, q, F_LO, VDD, 2 * PERIOD)
    assert failures == 0
    assert cycles == 117


def test_divider_with_q_leading_fails_every_cycle():
    t, i, q = quadrature(lag=-0.25)
    failures, cycles = lopath.divider_failures(t, i, q, F_LO, VDD, 2 * PERIOD)
    assert failures == cycles == 117


def test_divider_at_half_the_rate_fails():
    t, i, q = quadrature()
    slow_i = square(t, 0.1 * PERIOD, 2 * PERIOD)
    slow_q = square(t, 0.6 * PERIOD, 2 * PERIOD)
    failures, cycles = lopath.divider_failures(t, slow_i, slow_q, F_LO, VDD, 2 * PERIOD)
    # every cycle that the record should hold fails
    assert failures == cycles == 116


def test_stuck_divider_fails_every_expected_cycle():
    t, i, q = quadrature()
    failures, cycles = lopath.divider_failures(t, np.zeros_like(t), q, F_LO, VDD, 2 * PERIOD)
    # every cycle that the record should hold fails
    assert failures == cycles == 116


def test_divider_that_stops_fails_the_missing_cycles():
    t, i, q = quadrature()
    i = np.where(t < 60 * PERIOD, i, 0.0)
    failures, cycles = lopath.divider_failures(t, i, q, F_LO, VDD, 2 * PERIOD)
    # every cycle that the record should hold fails
    assert failures == cycles == 116


def test_divider_with_q_late_by_a_tenth_and_more_fails():
    t, i, q = quadrature(lag=0.37)
    failures, _ = lopath.divider_failures(t, i, q, F_LO, VDD, 2 * PERIOD)
    assert failures == 117


def test_short_record_is_refused():
    t, i, q = quadrature(cycles=50)
    with pytest.raises(MeasurementError):
        lopath.divider_failures(t, i, q, F_LO, VDD, 2 * PERIOD)


# EDGES

def trapezoid(t, rise, fall, period=1e-9, vdd=VDD):
    """Pulses from 0 to vdd with linear edges of the given 0 to 100 % times."""
    position = t % period
    up = np.clip((position - 0.1 * period) / rise, 0, 1)
    down = np.clip((0.6 * period - position) / fall + 1, 0, 1)
    return vdd * np.minimum(up, down)


def test_transition_times_of_known_edges():
    t = np.arange(0, 20e-9, 1e-12)
    rises, falls = lopath.transition_times(t, trapezoid(t, 50e-12, 100e-12), 0.2 * VDD, 0.8 * VDD, 1e-9)
    assert rises == pytest.approx(np.full(19, 30e-12), abs=0.5e-12)
    assert falls == pytest.approx(np.full(19, 60e-12), abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(50e-12, 100e-12), (100e-12, 50e-12)])
def test_slowest_edge_keeps_rise_and_fall_apart(rise, fall):
    t = np.arange(0, 20e-9, 1e-12)
    fast = trapezoid(t, 40e-12, 40e-12)
    slow = trapezoid(t, rise, fall)
    for waves in ([fast, slow], [slow, fast]):
        got_rise, got_fall = lopath.slowest_edge(t, waves, VDD, 1e-9)
        assert got_rise == pytest.approx(0.6 * rise, abs=0.5e-12)
        assert got_fall == pytest.approx(0.6 * fall, abs=0.5e-12)


def test_edge_that_never_reaches_the_upper_level_is_refused():
    t = np.arange(0, 20e-9, 1e-12)
    stunted = 0.7 * trapezoid(t, 50e-12, 50e-12)
    with pytest.raises(MeasurementError):
        lopath.slowest_edge(t, [stunted], VDD, 1e-9)


def test_levels_in_the_wrong_order_are_refused():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasurementError):
        lopath.transition_times(t, trapezoid(t, 50e-12, 50e-12), 0.8 * VDD, 0.2 * VDD, 1e-9)


# BENCH POSTS

def write_run(folder, name, time, waves, flo, start, stop):
    (folder / "stimulus.txt").write_text(f"flo = {flo}\ntstart = {start}\ntstop = {stop}\n")
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(folder / name, np.column_stack(columns))


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_lodiv_post_prints_its_figures(run, capsys):
    t, i, q = quadrature()
    write_run(run, "lodiv.txt", t, [i, q], F_LO, 2 * PERIOD, t[-1])
    assert lopath.main(["lopath", "lodiv"]) == 0
    assert "failures = 0\n" in capsys.readouterr().out


def test_phgen_post_reads_active_low_outputs(run, capsys):
    flo = 900e6
    period = 1 / flo
    t = np.arange(0, 120 * period, period / 500)
    # phases 22 % wide at vdd/2 on quarter-period starts leave 3 % of the period between them
    outputs = [VDD - square(t, k * period / 4, period, duty=0.22, edge=20e-12) for k in range(4)]
    write_run(run, "phgen.txt", t, outputs, flo, 2 * period, t[-1])
    assert lopath.main(["lopath", "phgen"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["failures"]) == 0
    assert float(printed["gap_ps"]) == pytest.approx(0.03e12 * period, abs=0.5)


def test_order_ignores_overlap_but_not_a_missing_phase():
    flo = 900e6
    period = 1 / flo
    t = np.arange(0, 120 * period, period / 500)
    wide = [square(t, k * period / 4, period, duty=0.3, edge=20e-12) for k in range(4)]
    assert lopath.order_failures(t, wide, flo, VDD, 2 * period)[0] == 0
    wide[2] = np.zeros_like(t)
    failures, cycles = lopath.order_failures(t, wide, flo, VDD, 2 * period)
    assert failures == cycles > 100


def test_phgen_post_counts_swapped_phases(run, capsys):
    flo = 900e6
    period = 1 / flo
    t = np.arange(0, 120 * period, period / 500)
    outputs = [VDD - square(t, k * period / 4, period, duty=0.22, edge=20e-12) for k in (0, 3, 2, 1)]
    write_run(run, "phgen.txt", t, outputs, flo, 2 * period, t[-1])
    assert lopath.main(["lopath", "phgen"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["failures"]) == float(printed["cycles"]) > 100


def test_lodrv_post_reports_the_slowest_edge(run, capsys):
    t = np.arange(0, 20e-9, 1e-12)
    waves = [trapezoid(t, 50e-12, 50e-12)] * 3 + [trapezoid(t, 90e-12, 70e-12)]
    write_run(run, "lodrv.txt", t, waves, 1e9, 1e-9, t[-1])
    assert lopath.main(["lopath", "lodrv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bank_edge_ps"]) == pytest.approx(54.0, abs=0.5)
    assert float(printed["bank_fall_ps"]) == pytest.approx(42.0, abs=0.5)


@pytest.mark.parametrize("bench", ["lodiv", "phgen", "lodrv"])
def test_missing_record_fails(run, bench):
    (run / "stimulus.txt").write_text("flo = 1e9\ntstart = 1e-9\ntstop = 2e-8\n")
    assert lopath.main(["lopath", bench]) == 1


@pytest.mark.parametrize("bench", ["lodiv", "phgen", "lodrv"])
def test_garbled_record_fails(run, bench):
    (run / "stimulus.txt").write_text("flo = 1e9\ntstart = 1e-9\ntstop = 2e-8\n")
    (run / f"{bench}.txt").write_text("0 0.1 0 0.2\nnot a number\n")
    assert lopath.main(["lopath", bench]) == 1


def test_record_cut_short_fails(run):
    t, i, q = quadrature()
    write_run(run, "lodiv.txt", t, [i, q], F_LO, 2 * PERIOD, 2 * t[-1])
    assert lopath.main(["lopath", "lodiv"]) == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lopath.main(["lopath", "lodiv"]) == 1


def test_unknown_bench_is_a_usage_error():
    assert lopath.main(["lopath", "mixer"]) == 2
