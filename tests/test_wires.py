import csv
import json
import math

import pytest

from areastrobe import wires

LIMITS = """
kind = "models"

[[spec]]
name = "span_code_move"
figure = "line.span_code_move_ps"
max = 0.5
unit = "ps"

[[spec]]
name = "band_slow"
figure = "line.span_slow_ps"
min = 833.3
unit = "ps"

[[spec]]
name = "loop_bandwidth"
figure = "model.bw_mhz"
min = 30.0
max = 60.0
unit = "MHz"

[[spec]]
name = "ripple_50mhz_stretch"
figure = "ripple.dj50_ps"
max = 6.0
unit = "ps"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 2.0
unit = "mW"
corners = ["tt"]

[[spec]]
name = "tap_spacing"
figure = "mismatch.tap_dev_ps"
max = 8.0
unit = "ps"
corners = ["tt"]
"""

CONFIG = """
include = "limits.toml"

[[bench]]
name = "line"
command = "python3 benches/line.py"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "ripple"
command = "python3 benches/ripple.py"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"

[[spec]]
name = "model_agreement"
figure = "loop.model_err_pct"
max = 20.0
unit = "%"
"""

# bench: {row: {corner: (1x, 2x)}}
FIGURES = {
    "line": {"span_code_move": {"tt": (0.335, 0.686), "ss": (0.206, 0.347), "ff": (0.369, 0.446)},
             "band_slow": {"tt": (1252.9, 1268.6), "ss": (1101.3, 1110.0), "ff": (1121.6, 1130.0)}},
    "model": {"loop_bandwidth": {"tt": (42.7, 41.0), "ss": (31.8, 30.5), "ff": (57.1, 55.0)}},
    "ripple": {"ripple_50mhz_stretch": {"tt": (4.67, 4.9), "ss": (5.38, 5.6), "ff": (9.27, 9.5)}},
    "loop": {"power": {"tt": (1.466, 1.47), "ss": (1.139, 1.14), "ff": (2.068, 2.07)},
             "model_agreement": {"tt": (6.16, 6.5), "ss": (17.06, 18.8), "ff": (7.97, 8.1)}},
}


def write_run(folder, bench, corner, scale, rows, figures=None, commit="a" * 40, clean=True, status=0):
    """A run as make wires leaves it: the record beside signoff's run folder, with values.csv and the log."""
    name = f"{bench}-{corner}"
    record = {"bench": bench, "corner": corner, "wire_scale": float(scale), "commit": commit, "clean": clean,
              "command": f"signoff sim signoff/areastrobe.toml {bench} --corner {corner} --at wire_scale={scale}",
              "status": status}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record))
    spec = folder / name / "spec"
    log = spec / bench / f"{corner}_wire_scale_{float(scale):.1f}"
    log.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner} wire_scale={float(scale):.1f},{value},ps,schematic" for row, value in rows.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    printed = {"cpu_s": 100.0} if figures is None else figures
    (log / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in printed.items())
                                     + "codes: time step too small with a 4e+08 Ohm shunt\n")


def project(tmp_path, pending="areastrobe:spec:tap_spacing   not built\nwire-load-report   margins\n"):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(pending)
    return {"config": tmp_path / "config.toml", "limits": tmp_path / "limits.toml", "pending": tmp_path / "pending"}


def tables(tmp_path, figures=FIGURES, changes=None):
    for index, scale in enumerate((1, 2)):
        for bench, rows in figures.items():
            for corner in wires.CORNERS:
                values = {row: by_corner[corner][index] for row, by_corner in rows.items() if corner in by_corner}
                extra = (changes or {}).get((bench, corner, scale), {})
                write_run(tmp_path / f"{scale}x", bench, corner, scale, values, **extra)
    return [wires.collect(tmp_path / f"{scale}x") for scale in (1, 2)]


def row(name="r", low=None, high=None, stretch=False):
    return wires.Row(name, "line.x", "ps", low, high, stretch, wires.CORNERS)


# MARGINS

def test_margin_known_answers():
    assert wires.margin(row(high=0.5), 0.335) == pytest.approx(0.165)
    assert wires.margin(row(high=0.5), 0.686) == pytest.approx(-0.186)
    assert wires.margin(row(low=833.3), 1101.3) == pytest.approx(268.0)
    assert wires.margin(row(low=833.3), 800.0) == pytest.approx(-33.3)
    assert wires.margin(row(low=30, high=60), 42.7) == pytest.approx(12.7)
    assert wires.margin(row(low=30, high=60), 57.1) == pytest.approx(2.9)
    assert wires.margin(row(low=30, high=60), 25.0) == pytest.approx(-5.0)
    assert wires.margin(row(low=30, high=60), 61.0) == pytest.approx(-1.0)


def test_a_lone_max_met_only_by_a_negative_figure_is_missed():
    assert wires.margin(row(high=10), -0.25) == pytest.approx(-0.25)
    assert wires.margin(row(low=-5, high=10), -0.25) == pytest.approx(4.75)


def test_margin_of_no_figure_is_none_and_a_row_needs_a_limit():
    assert wires.margin(row(high=0.5), None) is None
    assert wires.margin(row(high=0.5), math.nan) is None
    with pytest.raises(wires.WireError):
        wires.margin(row(), 1.0)


def test_worst_takes_the_least_margin_in_either_order():
    assert wires.worst({"tt": 0.3, "ss": -0.1, "ff": 0.2}) == ("ss", -0.1)
    assert wires.worst({"ff": 0.2, "ss": -0.1, "tt": 0.3}) == ("ss", -0.1)
    assert wires.worst({"tt": 0.05, "ff": 0.5}) == ("tt", 0.05)
    assert wires.worst({"ff": 0.5, "tt": 0.05}) == ("tt", 0.05)


def test_worst_counts_a_missing_figure_as_the_worst():
    assert wires.worst({"tt": -3.0, "ss": None}) == ("ss", None)
    with pytest.raises(wires.WireError):
        wires.worst({})


# SIGNOFF'S TABLES

def test_signoff_values_read_one_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nspan_code_move,tt wire_scale=2.0,0.686,ps,schematic\n")
    assert wires.signoff_values(path, "tt", 2) == [("span_code_move", "0.686", "ps", "schematic")]


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nspan_code_move,tt wire_scale=2.0,0.686,ps\n",
    "row,where,value,unit,netlist\nspan_code_move,tt wire_scale=2.0,failed,ps,schematic\n",
    "row,where,value,unit,netlist\nspan_code_move,ss wire_scale=2.0,0.686,ps,schematic\n",
    "row,where,value,unit,netlist\nspan_code_move,tt wire_scale=1.0,0.686,ps,schematic\n",
    "row,where,value,unit,netlist\nspan_code_move,tt,0.686,ps,schematic\n",
    "row,where,value\nspan_code_move,tt wire_scale=2.0,0.686\n",
    "",
])
def test_signoff_values_refuse_a_garbled_or_foreign_table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(wires.WireError):
        wires.signoff_values(path, "tt", 2)
    with pytest.raises(wires.WireError):
        wires.signoff_values(tmp_path / "missing.csv", "tt", 2)


def test_printed_figures_keep_numbers_only(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lock_band = 1\nkdl_ps_per_mv = 4.872\nnote = none\ncodes: time step too small\ncpu_s = 630.7\n")
    assert wires.printed_figures(path) == {"lock_band": "1", "kdl_ps_per_mv": "4.872", "cpu_s": "630.7"}


# RUN RECORDS

def test_a_record_is_unfinished_until_its_run_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(wires, "design_state", lambda: ("b" * 40, True))
    record = tmp_path / "2x" / "line-tt.json"
    wires.begin(record, "line", "tt", 2, "signoff sim x line")
    assert not record.exists() and record.with_name("line-tt.json.part").exists()
    wires.end(record, 1)
    entry = json.loads(record.read_text())
    assert entry["status"] == 1 and entry["wire_scale"] == 2.0 and entry["commit"] == "b" * 40
    assert not record.with_name("line-tt.json.part").exists()
    with pytest.raises(wires.WireError):
        wires.end(tmp_path / "2x" / "ripple-tt.json", 0)


def test_collect_joins_rows_figures_and_records(tmp_path):
    write_run(tmp_path, "line", "tt", 2, {"span_code_move": 0.686},
              figures={"kdl_ps_per_mv": 4.872, "lock_band": 1, "cpu_s": 630.7})
    path = wires.collect(tmp_path)
    with open(path, newline="") as handle:
        lines = list(csv.DictReader(handle))
    found = {(line["kind"], line["name"]): line for line in lines}
    assert found[("row", "span_code_move")]["value"] == "0.686"
    assert found[("row", "span_code_move")]["run"] == "line-tt-2x"
    assert found[("figure", "kdl_ps_per_mv")]["value"] == "4.872"
    assert found[("figure", "cpu_s")]["commit"] == "a" * 40
    assert ("figure", "power_mw") not in found


def test_collect_refuses_a_run_without_its_log_or_record(tmp_path):
    write_run(tmp_path / "a", "line", "tt", 2, {"span_code_move": 0.686})
    for log in (tmp_path / "a").rglob("command.log"):
        log.unlink()
    with pytest.raises(wires.WireError, match="bench logs"):
        wires.collect(tmp_path / "a")
    write_run(tmp_path / "b", "line", "tt", 2, {"span_code_move": 0.686})
    (tmp_path / "b" / "line-tt.json").write_text("{\"bench\": \"line\"")
    with pytest.raises(wires.WireError, match="record"):
        wires.collect(tmp_path / "b")
    with pytest.raises(wires.WireError, match="no run records"):
        wires.collect(tmp_path / "empty")


def test_collected_tables_refuse_garbling_and_mixed_scales(tmp_path):
    path = tables(tmp_path)[0]
    text = path.read_text()
    path.write_text(text.replace("0.335", "0.3x5"))
    with pytest.raises(wires.WireError, match="garbled"):
        wires.Values(path)
    path.write_text(text.replace(",1,", ",2,", 1))
    with pytest.raises(wires.WireError):
        wires.Values(path)
    path.write_text("run,value\nline-tt-1x,0.3\n")
    with pytest.raises(wires.WireError):
        wires.Values(path)


# REPORT

def test_report_lists_the_row_that_the_doubling_breaks(tmp_path):
    paths = project(tmp_path, "areastrobe:spec:tap_spacing  x\nwire-load-span_code_move  0.686 ps at tt\n")
    baseline, doubled = tables(tmp_path)
    out = tmp_path / "wire_loads.md"
    assert wires.report(baseline, doubled, out, **paths) == []
    text = out.read_text()
    assert "generated by `make wire-report" in text
    line = next(line for line in text.splitlines() if line.startswith("| span_code_move "))
    assert "| 0.335 | 0.686 | 0.206 | 0.347 | 0.369 | 0.446 |" in line
    assert "+0.131 ps (ff)" in line and "-0.186 ps (tt)" in line and "**fails**" in line
    assert "- span_code_move at tt: 0.686 ps at 2x against ≤ 0.5 ps, 0.335 at 1x (run `line-tt-2x`)" in text
    assert "`wire-load-span_code_move`" in text
    band = next(line for line in text.splitlines() if line.startswith("| band_slow "))
    assert "+268 ps (ss)" in band and "+277 ps (ss)" in band and "| met |" in band
    bandwidth = next(line for line in text.splitlines() if line.startswith("| loop_bandwidth "))
    assert "30 to 60 MHz" in bandwidth and "+0.5 MHz (ss)" in bandwidth and "| met |" in bandwidth


def test_a_break_with_no_pending_row_is_a_problem(tmp_path):
    paths = project(tmp_path)
    baseline, doubled = tables(tmp_path)
    problems = wires.report(baseline, doubled, tmp_path / "wire_loads.md", **paths)
    assert problems == ["span_code_move fails at 2x and signoff/pending has no wire-load-span_code_move"]
    assert "not yet on signoff/pending" in (tmp_path / "wire_loads.md").read_text()


def test_stretch_rows_and_rows_judged_at_tt_only(tmp_path):
    paths = project(tmp_path, "areastrobe:spec:tap_spacing  x\nwire-load-span_code_move  x\n")
    baseline, doubled = tables(tmp_path)
    wires.report(baseline, doubled, tmp_path / "wire_loads.md", **paths)
    text = (tmp_path / "wire_loads.md").read_text()
    stretch = next(line for line in text.splitlines() if line.startswith("| ripple_50mhz_stretch "))
    assert "stretch missed" in stretch and "-3.5 ps (ff)" in stretch
    power = next(line for line in text.splitlines() if line.startswith("| power "))
    assert "| 1.466 | 1.47 | (1.139) | (1.14) | (2.068) | (2.07) |" in power
    assert "+0.534 mW (tt)" in power and "| met |" in power
    mismatch = next(line for line in text.splitlines() if line.startswith("| tap_spacing "))
    assert "not run" in mismatch and "not built" in mismatch
    assert "- ripple" not in text


def test_a_missing_figure_fails_its_row(tmp_path):
    paths = project(tmp_path, "areastrobe:spec:tap_spacing  x\nwire-load-span_code_move  x\n")
    figures = {bench: dict(rows) for bench, rows in FIGURES.items()}
    figures["model"] = {"loop_bandwidth": {"tt": (42.7, 41.0), "ss": (31.8, 30.5)}}
    baseline, doubled = tables(tmp_path, figures)
    problems = wires.report(baseline, doubled, tmp_path / "wire_loads.md", **paths)
    assert "loop_bandwidth: no figure at ff, wire_scale 1" in problems
    assert "loop_bandwidth: no figure at ff, wire_scale 2" in problems
    assert "loop_bandwidth fails at 2x and signoff/pending has no wire-load-loop_bandwidth" not in problems
    line = next(line for line in (tmp_path / "wire_loads.md").read_text().splitlines()
                if line.startswith("| loop_bandwidth "))
    assert "no figure (ff)" in line and "open at 1x" in line


def test_runs_on_other_designs_or_unclean_trees_are_problems(tmp_path, monkeypatch):
    paths = project(tmp_path, "areastrobe:spec:tap_spacing  x\nwire-load-span_code_move  x\n")
    baseline, doubled = tables(tmp_path, changes={("line", "ss", 2): {"commit": "c" * 40},
                                                  ("ripple", "ff", 1): {"clean": False}})
    monkeypatch.setattr(wires, "same_design", lambda first, second: False)
    problems = wires.report(baseline, doubled, tmp_path / "wire_loads.md", **paths)
    assert "the runs come from commits with different designs: aaaaaaa, ccccccc" in problems
    assert "runs with uncommitted design changes: ripple-ff-1x" in problems


def test_commits_with_one_design_compare(tmp_path, monkeypatch):
    paths = project(tmp_path, "areastrobe:spec:tap_spacing  x\nwire-load-span_code_move  x\n")
    baseline, doubled = tables(tmp_path, changes={("line", "ss", 2): {"commit": "c" * 40}})
    monkeypatch.setattr(wires, "same_design", lambda first, second: True)
    assert wires.report(baseline, doubled, tmp_path / "wire_loads.md", **paths) == []
    assert "commits aaaaaaa and ccccccc, whose circuits" in (tmp_path / "wire_loads.md").read_text()


def test_same_design_reads_git():
    assert wires.same_design("HEAD", "HEAD")
    with pytest.raises(wires.WireError):
        wires.same_design("HEAD", "0" * 40)


def test_a_missing_run_and_swapped_tables_are_refused(tmp_path):
    paths = project(tmp_path, "areastrobe:spec:tap_spacing  x\nwire-load-span_code_move  x\n")
    baseline, doubled = tables(tmp_path)
    (tmp_path / "2x" / "ripple-ff.json").unlink()
    doubled = wires.collect(tmp_path / "2x")
    problems = wires.report(baseline, doubled, tmp_path / "wire_loads.md", **paths)
    assert "no ripple run at ff, wire_scale 2" in problems
    with pytest.raises(wires.WireError, match="expected 1"):
        wires.report(doubled, baseline, tmp_path / "wire_loads.md", **paths)


def test_command_line_fails_on_an_incomplete_report(tmp_path, monkeypatch, capsys):
    paths = project(tmp_path)
    monkeypatch.setattr(wires, "CONFIG", paths["config"])
    monkeypatch.setattr(wires, "LIMITS", paths["limits"])
    monkeypatch.setattr(wires, "PENDING", paths["pending"])
    baseline, doubled = tables(tmp_path)
    out = tmp_path / "wire_loads.md"
    assert wires.main(["report", str(baseline), str(doubled), "--out", str(out)]) == 1
    assert "wire-load-span_code_move" in capsys.readouterr().err and out.exists()
    assert wires.main(["report", str(tmp_path / "none.csv"), str(doubled), "--out", str(out)]) == 1


# BASELINE FROM A WHOLE SIGN-OFF RUN

def signoff_spec(tmp_path, values=None):
    """A sign-off run's spec folder: values.csv with one line a row and corner, and the bench logs."""
    spec = tmp_path / "spec"
    values = values or ["span_code_move,tt,0.381,ps,schematic", "span_code_move,ss,0.21,ps,schematic",
                        "band_slow,tt,1252.6,ps,schematic", "loop_bandwidth,tt,42.7,MHz,schematic",
                        "model_agreement,tt,6.2,%,schematic"]
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    for bench, corner, text in (("line", "tt", "kdl_ps_per_mv = 4.784\ncpu_s = 709.0\n"), ("line", "ss", "cpu_s = 648\n"),
                                ("model", "tt", "gain_g = 0.18\n"), ("loop", "tt", "band = 2\nlock_err_ps = 0.27\n")):
        (spec / bench / corner).mkdir(parents=True)
        (spec / bench / corner / "command.log").write_text(text)
    return spec


def test_collect_signoff_reads_rows_and_figures_of_the_run(tmp_path):
    paths = project(tmp_path)
    spec = signoff_spec(tmp_path)
    out = wires.collect_signoff(spec, "b" * 40, "signoff run signoff/areastrobe.toml", tmp_path / "1x.csv",
                                paths["config"], paths["limits"])
    table = wires.Values(out)
    assert table.scale == 1.0
    assert table.find("row", "line", "tt", "span_code_move")[:2] == (0.381, "line-tt-1x")
    assert table.find("row", "line", "ss", "span_code_move")[0] == 0.21
    assert table.find("row", "model", "tt", "loop_bandwidth")[0] == 42.7
    assert table.find("row", "loop", "tt", "model_agreement")[0] == 6.2
    assert table.find("figure", "line", "tt", "kdl_ps_per_mv")[0] == 4.784
    assert table.find("figure", "line", "ss", "cpu_s")[0] == 648
    assert table.find("figure", "loop", "tt", "lock_err_ps")[0] == 0.27
    assert table.runs["line-tt-1x"]["commit"] == "b" * 40
    assert wires.source_text(table) == "one whole sign-off run, `signoff run signoff/areastrobe.toml`"


@pytest.mark.parametrize("values, message", [
    (["span_code_move,tt wire_scale=2.0,0.381,ps,schematic"], "not one corner"),
    (["span_code_move,tt,0.3x1,ps,schematic"], "not a number"),
    (["span_code_move,tt,0.381,ps"], "garbled"),
    (["no_such_row,tt,1,ps,schematic"], "no row"),
])
def test_collect_signoff_refuses_a_garbled_table(tmp_path, values, message):
    paths = project(tmp_path)
    spec = signoff_spec(tmp_path, values)
    with pytest.raises(wires.WireError, match=message):
        wires.collect_signoff(spec, "b" * 40, "signoff run", tmp_path / "1x.csv", paths["config"], paths["limits"])


def test_collect_signoff_needs_each_bench_log_and_a_commit(tmp_path):
    paths = project(tmp_path)
    spec = signoff_spec(tmp_path)
    with pytest.raises(wires.WireError, match="not a commit"):
        wires.collect_signoff(spec, "HEAD", "signoff run", tmp_path / "1x.csv", paths["config"], paths["limits"])
    (spec / "line" / "ss" / "command.log").unlink()
    with pytest.raises(wires.WireError, match="no bench log"):
        wires.collect_signoff(spec, "b" * 40, "signoff run", tmp_path / "1x.csv", paths["config"], paths["limits"])


def test_source_text_names_make_wires_runs(tmp_path):
    baseline, _ = tables(tmp_path)
    assert wires.source_text(wires.Values(baseline)) == "one `signoff sim` a bench and corner (`make wires`)"
