import numpy as np
import pytest

from areastrobe import measure
from synthetic import VDD, fake_runs, pair, script

line = script("benches/line.py")
T = line.PERIOD
PS = 1e-12
LEVELS = [-0.048, 0.001, 0.050]


@pytest.mark.parametrize("band", [0, 7])
def test_staircase_of_three_levels(band):
    starts, lengths = line.staircase(LEVELS, band)
    assert lengths == [line.SLOW_LEVEL_CYCLES[band], line.FAST_LEVEL_CYCLES, line.LAST_LEVEL_CYCLES]
    first = 100 * PS + line.START_CYCLES * T - 50 * PS
    assert np.array(starts) == pytest.approx(first + T * np.array([0, lengths[0], lengths[0] + lengths[1]]))


@pytest.mark.parametrize("levels", [LEVELS[::-1], [0.0], [-0.048, np.nan, 0.05], [-0.048, 0.001, 0.001]])
def test_staircase_refuses_levels_out_of_order(levels):
    with pytest.raises(measure.MeasureError):
        line.staircase(levels, 7)


def band_data(spans, power=0.8e-3, band=7):
    """Every tap of a line whose span is spans[level] for edges launched in that level, and a supply of
    VDD delivering power."""
    starts, lengths = line.staircase(LEVELS, band)
    changes = [start - 30 * PS for start in starts]
    stop = changes[-1] + lengths[-1] * T
    time = np.linspace(0, stop, int(round(stop / PS)) + 1)
    launches = 170 * PS + T * np.arange(int(stop / T) + 1)
    level = np.clip(np.searchsorted(changes, launches, side="right") - 1, 0, None)
    data = {"time": time, "v(vdd)": np.full_like(time, VDD), "i(vip)": np.full_like(time, -power / VDD)}
    for k in range(17):
        edges = launches + np.array(spans)[level] * k / 16
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in edges])
    return data, starts, lengths


def test_level_figures_of_a_known_line():
    spans = [1180 * PS, 810 * PS, 590 * PS]
    data, starts, lengths = band_data(spans)
    found, power = line.level_figures(data, starts, lengths)
    assert found == pytest.approx(spans, abs=1e-3 * PS)
    assert power == pytest.approx(0.8e-3, rel=1e-6)


@pytest.mark.parametrize("spans", [[1180 * PS, 1150 * PS, 590 * PS], [1180 * PS, 810 * PS, 880 * PS]])
def test_level_figures_refuse_a_span_past_the_end_of_its_level(spans):
    data, starts, lengths = band_data(spans)
    with pytest.raises(measure.MeasureError):
        line.level_figures(data, starts, lengths)


def test_level_figures_refuse_a_band_7_slow_span_in_band_0():
    data, starts, lengths = band_data([1180 * PS, 810 * PS, 590 * PS], band=0)
    with pytest.raises(measure.MeasureError):
        line.level_figures(data, starts, lengths)


def test_level_figures_refuse_a_run_cut_short():
    data, starts, lengths = band_data([1180 * PS, 810 * PS, 590 * PS])
    short = data["time"] < data["time"][-1] - T
    with pytest.raises(measure.MeasureError):
        line.level_figures({name: values[short] for name, values in data.items()}, starts, lengths)


def code_data(errors, kick=0.0, cycles=None):
    """Every tap of a line whose span is T + errors[code] for edges launched under that code, with the
    edge launched just after each change kicked by kick."""
    rises, changes, stop = line.code_schedule(len(errors))
    time = np.linspace(0, stop, int(round(stop / PS)) + 1)
    launches = rises[rises < stop - 1.2 * T] + 70 * PS
    code = np.clip(np.searchsorted(changes, launches, side="right") - 1, 0, None)
    spans = T + np.array(errors)[code]
    first = np.searchsorted(launches, changes)
    spans[first[1:]] += kick
    data = {"time": time}
    for k in range(17):
        edges = launches + spans * k / 16
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in edges])
    if cycles is not None:
        short = time < changes[-1] + cycles * T
        data = {name: values[short] for name, values in data.items()}
    return data, rises, changes


def test_code_means_of_a_known_line():
    errors = [0.3 * PS, -0.2 * PS, 0.5 * PS, 0.0, -0.6 * PS, 0.1 * PS, 0.4 * PS, -0.3 * PS]
    data, rises, changes = code_data(errors, kick=3 * PS)
    assert line.code_means(data, rises, changes) == pytest.approx(errors, abs=1e-3 * PS)


def test_code_means_refuse_a_run_cut_short():
    data, rises, changes = code_data([0.0, 0.2 * PS, 0.4 * PS], cycles=3)
    with pytest.raises(measure.MeasureError):
        line.code_means(data, rises, changes)


def test_code_means_refuse_a_span_past_the_next_change():
    data, rises, changes = code_data([0.0, 0.65 * T, 0.0])
    with pytest.raises(measure.MeasureError):
        line.code_means(data, rises, changes)


# RUNS

def test_band_run_falls_back_to_ngspice_tolerances_when_the_step_collapses(monkeypatch):
    calls = fake_runs(monkeypatch, line.spice, [line.spice.SimulationError("band4: ngspice failed (Timestep too small)"), "log"])
    text = f".options method=trap rshunt=1e9 klu{line.BAND_SOLVER}\n"
    assert line.run(text, "folder", "band4") == line.SHUNTS[0]
    assert calls == [f".options method=trap rshunt={line.SHUNTS[0]:.0e} gminsteps=0 klu{line.BAND_SOLVER}\n",
                     f".options method=trap rshunt={line.SHUNTS[0]:.0e} gminsteps=0 klu\n"]


def test_code_run_goes_to_the_next_shunt_on_a_collapsed_step(monkeypatch):
    calls = fake_runs(monkeypatch, line.spice, [line.spice.SimulationError("codes: ngspice failed (Timestep too small)"), "log"])
    assert line.run(".options method=trap rshunt=1e9 klu abstol=1e-9 vntol=1e-4\n", "folder", "codes") == line.SHUNTS[1]
    assert calls == [f".options method=trap rshunt={line.SHUNTS[0]:.0e} gminsteps=0 klu abstol=1e-9 vntol=1e-4\n",
                     f".options method=trap rshunt={line.SHUNTS[1]:.0e} gminsteps=0 klu abstol=1e-9 vntol=1e-4\n"]


def test_band_run_goes_to_the_next_shunt_when_both_tolerances_collapse(monkeypatch):
    collapse = line.spice.SimulationError("band4: ngspice failed (Timestep too small)")
    calls = fake_runs(monkeypatch, line.spice, [collapse, collapse, "log"])
    text = f".options method=trap rshunt=1e9 klu{line.BAND_SOLVER}\n"
    assert line.run(text, "folder", "band4") == line.SHUNTS[1]
    assert len(calls) == 3


def test_run_fails_when_every_shunt_collapses(monkeypatch):
    outcomes = [line.spice.SimulationError("codes: ngspice failed (Timestep too small)") for _ in line.SHUNTS]
    calls = fake_runs(monkeypatch, line.spice, outcomes)
    with pytest.raises(line.spice.SimulationError):
        line.run(".options method=trap rshunt=1e9 klu abstol=1e-9 vntol=1e-4\n", "folder", "codes")
    assert len(calls) == len(line.SHUNTS)


def test_run_raises_other_failures_at_once(monkeypatch):
    calls = fake_runs(monkeypatch, line.spice, [line.spice.SimulationError("codes: ngspice failed (Unable to open)")])
    with pytest.raises(line.spice.SimulationError):
        line.run(".options method=trap rshunt=1e9 klu\n", "folder", "codes")
    assert len(calls) == 1
