import numpy as np
import pytest

from texwur import benches, measure
from texwur.measure import MeasurementError

VDD = 1.8
F_LO = 900e6
PERIOD = 1 / F_LO
EVEN = (0.0, 0.25, 0.5, 0.75)


def trapezoids(rises, widths, f_lo=F_LO, edge=40e-12, cycles=120, stop_after=None, vdd=VDD):
    """Four phases of linear-edged pulses; rises and widths at vdd/2, in LO periods."""
    period = 1 / f_lo
    t = np.arange(0, cycles * period, period / 500)
    phases = []
    for rise, width in zip(rises, widths):
        # seconds since the middle of the rising edge, from a quarter period before it
        position = ((t / period - rise + 0.25) % 1.0 - 0.25) * period
        up = np.clip(position / edge + 0.5, 0, 1)
        down = np.clip((width * period - position) / edge + 0.5, 0, 1)
        wave = vdd * np.minimum(up, down)
        if stop_after is not None:
            wave = np.where(t < stop_after * period, wave, 0.0)
        phases.append(wave)
    return t, phases


def gap_at(level, gap_half, edge=40e-12, vdd=VDD):
    # each edge crosses level (level - vdd/2) / vdd * edge later when rising, earlier when falling
    return gap_half + 2 * (level - vdd / 2) / vdd * edge


# DEAD TIME

@pytest.mark.parametrize("level", [0.6, 0.9, 1.0, 1.3])
def test_dead_time_of_known_phases(level):
    t, phases = trapezoids(EVEN, [0.22] * 4)
    expected = gap_at(level, 0.03 * PERIOD)
    assert measure.least_dead_time(t, phases, level, start=0.0) == pytest.approx(expected, abs=0.5e-12)


def test_dead_time_of_every_pair_is_known():
    t, phases = trapezoids(EVEN, [0.21, 0.22, 0.23, 0.24])
    gaps = measure.dead_times(t, phases, 1.0, start=0.0, min_pairs=100)
    for k, width in enumerate([0.21, 0.22, 0.23, 0.24]):
        expected = gap_at(1.0, (0.25 - width) * PERIOD)
        assert gaps[k] == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("thin", [0, 3])
def test_dead_time_picks_the_thinnest_pair_in_either_order(thin):
    # phase 3 is followed by phase 0 of the next cycle
    widths = [0.22] * 4
    widths[thin] = 0.235
    t, phases = trapezoids(EVEN, widths)
    expected = gap_at(0.9, 0.015 * PERIOD)
    assert measure.least_dead_time(t, phases, 0.9, start=0.0) == pytest.approx(expected, abs=0.5e-12)


def test_dead_time_picks_one_thin_cycle():
    t, phases = trapezoids(EVEN, [0.22] * 4)
    _, shifted = trapezoids((0.0, 0.235, 0.5, 0.75), [0.22] * 4)
    phases[1] = np.where((t > 60.1 * PERIOD) & (t < 60.5 * PERIOD), shifted[1], phases[1])
    expected = gap_at(0.9, 0.015 * PERIOD)
    assert measure.least_dead_time(t, phases, 0.9, start=0.0) == pytest.approx(expected, abs=0.5e-12)


def test_overlap_gives_a_negative_dead_time():
    t, phases = trapezoids((0.0, 0.21, 0.5, 0.75), [0.22] * 4)
    expected = gap_at(0.9, -0.01 * PERIOD)
    assert measure.least_dead_time(t, phases, 0.9, start=0.0) == pytest.approx(expected, abs=0.5e-12)


def test_dead_time_of_a_short_record_fails():
    t, phases = trapezoids(EVEN, [0.22] * 4, cycles=50)
    with pytest.raises(MeasurementError):
        measure.least_dead_time(t, phases, 1.0, start=0.0)


def test_dead_time_of_a_stuck_phase_fails():
    t, phases = trapezoids(EVEN, [0.22] * 4)
    phases[2] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        measure.least_dead_time(t, phases, 1.0, start=0.0)


def test_dead_time_needs_four_phases():
    t, phases = trapezoids(EVEN, [0.22] * 4)
    with pytest.raises(MeasurementError):
        measure.least_dead_time(t, phases[:3], 1.0, start=0.0)


# OVERLAP AT THE TURN-ON LEVEL

def test_phases_clear_at_half_supply_overlap_at_a_low_turn_on():
    # 11 ps apart at vdd/2 with 100 ps edges, 22 ps into each other at 0.6 V
    t, phases = trapezoids(EVEN, [0.24] * 4, edge=100e-12)
    failures, cycles = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=VDD / 2)
    assert failures == 0
    failures, cycles = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=0.6)
    assert failures == cycles >= 100
    assert measure.least_dead_time(t, phases, 0.6, start=0.0) == pytest.approx(
        gap_at(0.6, 0.01 * PERIOD, edge=100e-12), abs=0.5e-12)


def test_phases_that_overlap_only_below_a_high_turn_on_pass():
    t, phases = trapezoids((0.0, 0.235, 0.5, 0.75), [0.24] * 4, edge=100e-12)
    failures, cycles = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=VDD / 2)
    assert failures == cycles
    failures, _ = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=1.2)
    assert failures == 0


def test_overlap_inside_a_cycle_fails():
    # order and widths are right, so only the overlap check sees it
    t, phases = trapezoids((0.0, 0.21, 0.5, 0.75), [0.22] * 4, edge=20e-12)
    failures, cycles = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=1.0)
    assert failures == cycles >= 100


def test_phase_three_running_into_the_next_cycle_fails():
    # phase 3 ends after the next cycle's phase 0 rises
    t, phases = trapezoids((0.0, 0.25, 0.5, 0.78), [0.22, 0.22, 0.22, 0.24], edge=20e-12)
    failures, cycles = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=1.0)
    assert failures == cycles >= 100


def test_phases_that_stop_early_fail_the_missing_cycles():
    t, phases = trapezoids(EVEN, [0.22] * 4, cycles=130, stop_after=110)
    failures, cycles = measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=1.0)
    # 110 cycles of phases in a record that holds 128
    assert failures == cycles == 128


def test_turn_on_outside_the_supply_fails():
    t, phases = trapezoids(EVEN, [0.22] * 4)
    with pytest.raises(MeasurementError):
        measure.phase_failures(t, phases, F_LO, VDD, start=0.0, turn_on=VDD)


# PRINTED VALUES

def test_read_printed(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("lo_frequency = 9.000000000000e+08\nsupply = 1.700000000000e+00\n")
    assert measure.read_printed(path, ["supply", "lo_frequency"]) == {"supply": 1.7, "lo_frequency": 9e8}


@pytest.mark.parametrize("text", ["", "supply = 1.7\n", "lo_frequency = x\nsupply = 1.7\n",
                                  "lo_frequency 9e8\nsupply = 1.7\n", "lo_frequency = nan\nsupply = 1.7\n"])
def test_garbled_printed_values_fail(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_printed(path, ["lo_frequency", "supply"])


def test_missing_printed_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_printed(tmp_path / "none.txt", ["supply"])


# LO BENCH POST

def write_columns(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def lo_run(folder, stop_cycles=110, level_cycles=110):
    """A synthetic lo run: bank and mixer sets with known gaps, constant sources and thresholds."""
    t, bank = trapezoids(EVEN, [0.22, 0.22, 0.23, 0.22], cycles=stop_cycles)
    _, mixer = trapezoids(EVEN, [0.225] * 4, edge=60e-12, cycles=stop_cycles)
    write_columns(folder / "lo.txt", t, bank + mixer)
    level_time = t[t <= level_cycles * PERIOD]
    flat = [np.full_like(level_time, v) for v in (0.36, 0.64, 0.44, 0.62, 0.42, 0.63)]
    write_columns(folder / "lo_levels.txt", level_time, flat)
    # the deck prints its stop time in full and ngspice ends the record at six digits
    stop = stop_cycles * PERIOD
    (folder / "stimulus.txt").write_text(
        f"flo = {F_LO:.12e}\ntstart = {5 * PERIOD:.12e}\ntstop = {stop:.12e}\n")


def post(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    benches.lo()


def test_lo_post_prints_known_dead_times(tmp_path, monkeypatch, capsys):
    lo_run(tmp_path)
    post(monkeypatch, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["turn_on_bank_v"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["turn_on_mixer_v"]) == pytest.approx(1.05, abs=1e-6)
    # the bank's thin gap follows phase 2, the mixer's gaps are all equal
    assert float(printed["dead_time_bank_ps"]) == pytest.approx(gap_at(1.0, 0.02 * PERIOD) * 1e12, abs=0.5)
    assert float(printed["dead_time_mixer_ps"]) == pytest.approx(
        gap_at(1.05, 0.025 * PERIOD, edge=60e-12) * 1e12, abs=0.5)
    assert float(printed["failures"]) == 0


def test_lo_post_fails_on_a_record_cut_short(tmp_path, monkeypatch):
    lo_run(tmp_path, level_cycles=100)
    with pytest.raises(MeasurementError):
        post(monkeypatch, tmp_path)


def test_lo_post_fails_without_the_run_values(tmp_path, monkeypatch):
    lo_run(tmp_path)
    (tmp_path / "stimulus.txt").write_text("flo = 9e8\ntstart = 2e-8\n")
    with pytest.raises(MeasurementError):
        post(monkeypatch, tmp_path)
