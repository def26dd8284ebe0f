import json

import pytest

from areastrobe import logic

JUNIT = """<testsuites><testsuite name="all">
<testcase classname="cases" name="lock_1g2" time="1"/>
<testcase classname="cases" name="rail_stuck" time="1"><failure message="no relock"/></testcase>
<testcase classname="cases" name="lock_2g0" time="1"/>
</testsuite></testsuites>"""


def lines(*entries):
    return "\n".join(json.dumps(entry) for entry in entries) + "\n"


def test_unknown_outputs_read_once():
    assert logic.unknown_outputs("unknown b[0] at reset\nunknown_outputs = 3\n") == 3
    assert logic.unknown_outputs("unknown_outputs = 0\nreset_tb.sv:70: $finish called\n") == 0
    for garbled in ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n"]:
        with pytest.raises(logic.LogicError):
            logic.unknown_outputs(garbled)


def test_case_results(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(lines({"case": "lock_1g2", "passed": True, "reason": "", "figures": {"lock_cycles_1.2": 296}},
                          {"case": "rail_stuck", "passed": False, "reason": "no relock", "figures": {}}))
    results = logic.read_results(path)
    assert results["lock_1g2"]["figures"]["lock_cycles_1.2"] == 296
    assert results["rail_stuck"] == {"passed": False, "reason": "no relock", "figures": {}}


@pytest.mark.parametrize("text", ['{"case": "lock_1g2", "passed": true\n', '{"case": "lock_1g2"}\n',
                                  '{"case": "lock_1g2", "passed": "yes"}\n',
                                  '{"case": "a", "passed": true}\n{"case": "a", "passed": true}\n'])
def test_garbled_case_results_fail(tmp_path, text):
    path = tmp_path / "cases.jsonl"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_results(tmp_path / "none.jsonl")
    with pytest.raises(logic.LogicError):
        logic.junit_cases(tmp_path / "none.xml")
    (tmp_path / "broken.xml").write_text("<testsuites><testcase name=")
    with pytest.raises(logic.LogicError):
        logic.junit_cases(tmp_path / "broken.xml")
    (tmp_path / "empty.xml").write_text("<testsuites/>")
    with pytest.raises(logic.LogicError):
        logic.junit_cases(tmp_path / "empty.xml")


def test_merge_needs_both_records(tmp_path):
    (tmp_path / "results.xml").write_text(JUNIT)
    junit = logic.junit_cases(tmp_path / "results.xml")
    assert junit == {"lock_1g2": True, "rail_stuck": False, "lock_2g0": True}
    results = {"lock_1g2": {"passed": True, "reason": "", "figures": {}},
               "rail_stuck": {"passed": True, "reason": "", "figures": {}}}
    merged = logic.merge(junit, results)
    assert merged["lock_1g2"]["passed"]
    assert not merged["rail_stuck"]["passed"]
    assert not merged["lock_2g0"]["passed"] and merged["lock_2g0"]["reason"] == "no result recorded"


def test_known_misses(tmp_path):
    path = tmp_path / "known_misses.txt"
    path.write_text("# comment\n\nrail_stuck   the model holds rail low  # why\n")
    assert logic.known_misses(path) == {"rail_stuck": "the model holds rail low"}
    assert logic.known_misses(tmp_path / "absent.txt") == {}
    path.write_text("rail_stuck\n")
    with pytest.raises(logic.LogicError):
        logic.known_misses(path)
    path.write_text("rail_stuck a\nrail_stuck b\n")
    with pytest.raises(logic.LogicError):
        logic.known_misses(path)


def test_tally_counts_only_unlisted_failures():
    cases = {"lock_1g2": {"passed": True}, "rail_stuck": {"passed": False}, "lock_2g0": {"passed": False}}
    assert logic.tally(cases, {}) == (2, 0)
    assert logic.tally(cases, {"rail_stuck": "reason"}) == (1, 1)
    assert logic.tally(cases, {"lock_1g2": "reason"}) == (2, 0)


def test_worst_lock_in_both_orders():
    assert logic.worst_lock({1.2e9: 296, 1.6e9: 310, 2.0e9: 280}) == 310
    assert logic.worst_lock({1.2e9: 340, 1.6e9: 290}) == 340
    assert logic.worst_lock({1.6e9: 290, 1.2e9: 340}) == 340
    with pytest.raises(logic.LogicError):
        logic.worst_lock({})


def test_lock_cycles_refuses_a_run_without_lock(tmp_path, monkeypatch):
    figures = {"lock_1g2": {"passed": True, "reason": "", "figures": {"lock_cycles_1.2": 300}},
               "lock_1g6": {"passed": False, "reason": "no lock", "figures": {}},
               "lock_2g0": {"passed": True, "reason": "", "figures": {"lock_cycles_2": 280}}}
    monkeypatch.setattr(logic, "bench", lambda folder, params, cases: figures)
    with pytest.raises(logic.LogicError):
        logic.lock_cycles("params.json", tmp_path)
    figures["lock_1g6"] = {"passed": False, "reason": "slow", "figures": {"lock_cycles_1.6": 420}}
    assert logic.lock_cycles("params.json", tmp_path) == (420, {1.2e9: 300, 1.6e9: 420, 2.0e9: 280})


# BAND SEARCH

def lock_entry(bands, levels, passed=True, reason=""):
    return {"passed": passed, "reason": reason, "figures": {"band_1.6": bands, "lock_vd_1.6_mv": levels}}


def test_chosen_band_of_every_start_phase():
    assert logic.chosen_band(lock_entry([5, 5, 5, 5], [3.0, 4.0, 5.0, 4.0]), 1.6e9) == (5, 4.0)
    assert logic.chosen_band(lock_entry([1, 1], [-2.0, -3.0]), 1.6e9) == (1, -2.5)


@pytest.mark.parametrize("entry", [lock_entry([4, 5, 5, 5], [0.0] * 4), lock_entry([5, 5, 5, 4], [0.0] * 4),
                                   lock_entry([5, 5], [0.0]), lock_entry([], []),
                                   {"passed": False, "reason": "no lock", "figures": {}}])
def test_chosen_band_refuses_disagreeing_or_missing_phases(entry):
    with pytest.raises(logic.LogicError):
        logic.chosen_band(entry, 1.6e9)


def test_searched_band_runs_the_lock_case_at_the_frequency(tmp_path, monkeypatch):
    asked = []

    def bench(folder, params, cases):
        asked.append(cases)
        return {"lock_1g6": lock_entry([2, 2, 2, 2], [1.0] * 4, False, "slow")}

    monkeypatch.setattr(logic, "bench", bench)
    assert logic.searched_band("params.json", tmp_path, round(1 / 625e-12)) == (2, 1.0, False, "slow")
    assert asked == [["lock_1g6"]]
