import re
import sys

import pytest

from areastrobe import cosim, spice

sys.path.insert(0, str(spice.ROOT / "benches" / "cosim"))
import check  # noqa: E402

WRAPPER = """`timescale 1ps/1ps
module logic_cosim (
    input  logic [3:0] inputs,
    output logic [4:0] outputs
);
    assign {clk_div4, rst_n, q[1:0]} = inputs;
    assign outputs = {pfd_en, ~b[0], s[2:0]};
endmodule
"""


def pwl_points(text, source):
    """(time, level) points of one PWL source in the stimulus text, with {vdd} read as 1."""
    line = next(line for line in text.split("\n") if line.startswith(f"v{source} "))
    values = re.search(r"pwl\((.*)\)", line)[1].replace("{vdd}", "1").split()
    return [(float(time), float(level)) for time, level in zip(values[::2], values[1::2])]


def level_at(points, time):
    """The level of a PWL source at a time away from its edges."""
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


# PORT MAP

def test_port_map_reads_bits_msb_first_with_slices_and_inversions():
    inputs, outputs = cosim.port_map(WRAPPER)
    assert inputs == ["clk_div4", "rst_n", "q1", "q0"]
    assert outputs == [("pfd_en", False), ("b0", True), ("s2", False), ("s1", False), ("s0", False)]


def test_the_project_wrapper_carries_every_pin_and_inverts_exactly_the_bits_high_in_reset():
    inputs, outputs = cosim.port_map()
    assert set(cosim.CORE_OUTPUTS) <= set(inputs)
    assert set(cosim.CONTROL_PINS) <= {name for name, _ in outputs}
    # reset: preset code 1 (fast end), band 0 (bits active low), trim code 16
    assert {name for name, inverted in outputs if inverted} == {"ps0", "b0", "b1", "b2", "c4"}
    assert [name for name, _ in outputs][-8:] == [f"reg_rdata{bit}" for bit in range(7, -1, -1)]


@pytest.mark.parametrize("broken", [
    WRAPPER.replace("[4:0] outputs", "[5:0] outputs"),                          # width against bits
    WRAPPER.replace("assign outputs", "assign outs"),                           # no output assignment
    WRAPPER.replace("q[1:0]} = inputs", "~q[1:0]} = inputs"),                   # inverted input
    WRAPPER.replace("~b[0]", "~s[1:0]").replace("[4:0] outputs", "[5:0] outputs"),
    WRAPPER.replace("s[2:0]", "s[2:0], pfd_en").replace("[4:0] outputs", "[5:0] outputs"),
    WRAPPER.replace("s[2:0]", "s[+2]"),
    WRAPPER.replace("[4:0] outputs", "[32:0] outputs").replace("s[2:0]", "s[30:0]"),
    "",
])
def test_a_garbled_wrapper_raises(broken):
    with pytest.raises(spice.SimulationError):
        cosim.port_map(broken)


def test_lines_follow_the_wrapper_order_and_invert_around_d_cosim():
    text = cosim.lines("logic", read_bits=2)
    inputs, outputs = cosim.port_map()
    instance = re.search(r"(?m)^alogic \[([^\]]*)\]\n\+ \[([^\]]*)\]", text)
    assert instance[1].split() == ["d_" + name for name in inputs]
    assert instance[2].split() == [("~" if inverted else "") + "d_" + name for name, inverted in outputs]
    bridged = re.search(r"(?m)^alogic_out \[([^\]]*)\] \[([^\]]*)\]", text)
    assert bridged[2].split() == [name for name, _ in outputs if not name.startswith("reg_rdata")] + ["reg_rdata1", "reg_rdata0"]
    assert 'sim_args=["logic"]' in text and "in_low={vdd/2} in_high={vdd/2}" in text
    assert "out_high={vdd}" in text and "delay=3e-11" in text


# REGISTER PORT

def test_writes_hold_data_around_a_strobe_wider_than_a_period():
    period = 2.5e-9
    writes = cosim.sequence(20e-9, period, [(cosim.BAND_SET, 5), (cosim.CTRL, 0b01001)])
    assert [time for time, _, _ in writes] == pytest.approx([20e-9, 23.75e-9])
    text = cosim.stimulus(3e-9, writes, period)
    we = pwl_points(text, "reg_we")
    addresses = [pwl_points(text, f"reg_addr{bit}") for bit in range(3)]
    data = [pwl_points(text, f"reg_wdata{bit}") for bit in range(5)]

    def word(sources, time):
        return sum(int(level_at(points, time)) << bit for bit, points in enumerate(sources))

    rises = [time for (time, level), (_, after) in zip(we, we[1:]) if level == 0 and after == 1]
    falls = [time for (time, level), (_, after) in zip(we, we[1:]) if level == 1 and after == 0]
    assert rises == pytest.approx([20e-9 + 0.2 * period, 23.75e-9 + 0.2 * period])
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([1.1 * period] * 2, rel=0.02)
    for start, (address, value) in zip((20e-9, 23.75e-9), ((cosim.BAND_SET, 5), (cosim.CTRL, 0b01001))):
        for time in (start + 0.1e-9, start + 1.45 * period):
            assert word(addresses, time) == address and word(data, time) == value
    assert word(addresses, 35e-9) == cosim.STATUS and word(data, 35e-9) == 0
    assert level_at(pwl_points(text, "rst_n"), 2.9e-9) == 0 and level_at(pwl_points(text, "rst_n"), 3.1e-9) == 1


def test_pwl_times_only_rise():
    text = cosim.stimulus(3e-9, cosim.sequence(10e-9, 2.5e-9, cosim.forced_band(2) + [(cosim.SEL, 7)]), 2.5e-9)
    for line in text.strip().split("\n"):
        times = [time for time, _ in pwl_points(text, line.split()[0][1:])]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line


@pytest.mark.parametrize("release, writes", [
    (3e-9, [(2e-9, cosim.CTRL, 1)]),                        # before the reset is released
    (3e-9, [(10e-9, cosim.CTRL, 1), (12e-9, cosim.SEL, 1)]),  # overlapping slots
    (3e-9, [(10e-9, 8, 1)]),                                # no such address
    (3e-9, [(10e-9, cosim.CTRL, 32)]),                      # wider than the data port
    (0.0, []),
])
def test_impossible_writes_raise(release, writes):
    with pytest.raises(spice.SimulationError):
        cosim.stimulus(release, writes, 2.5e-9)


def test_forced_band_holds_the_sequencer_then_lets_it_go():
    writes = cosim.forced_band(6)
    assert writes[0] == (cosim.CTRL, cosim.CTRL_DCC_EN | cosim.CTRL_AUTO_RELOCK | cosim.CTRL_BAND_FORCE)
    assert writes[1] == (cosim.BAND_SET, 6)
    assert writes[2][1] & cosim.CTRL_EN and writes[2][1] & cosim.CTRL_BAND_FORCE
    with pytest.raises(spice.SimulationError):
        cosim.forced_band(8)


def test_status_decodes_the_read_levels():
    vdd = 0.7
    levels = {0: 0.7, 1: 0.0, 2: 0.0, 3: 0.69, 4: 0.01, 5: 0.0, 6: 0.7, 7: 0.0}
    assert cosim.status(levels, vdd) == {"locked": 1, "harmonic": 0, "lost": 0, "cal_fail": 1, "dcc_fail": 0, "band": 2}
    assert cosim.status({**levels, 5: 0.7, 6: 0.0}, vdd)["band"] == 1
    with pytest.raises(spice.SimulationError):
        cosim.status({**levels, 2: 0.35}, vdd)
    with pytest.raises(spice.SimulationError):
        cosim.status({bit: level for bit, level in levels.items() if bit != 7}, vdd)


def test_log_problems_finds_d_cosim_faults_only():
    log = "Note: ok\nWarning: mismatched XSPICE/co-simulator output counts: 27/35.\nWARNING: output scheduled with impossible delay (-1e-12) at 1/2.\n"
    assert len(cosim.log_problems(log)) == 2
    assert cosim.log_problems("Warning: Dynamic gmin stepping failed\n") == []


# CHECK MEASUREMENT

def test_levels_wrong_flags_the_wrong_and_the_undecided():
    expected = {"a": 1, "b": 0, "c": 1, "d": 0}
    measured = {"a": 0.70, "b": 0.70, "c": 0.35, "d": 0.0}
    assert check.levels_wrong(measured, expected, 0.7) == ["b", "c"]
    assert check.levels_wrong({"a": 0.0, "b": 0.0, "c": 0.7, "d": 0.7}, expected, 0.7) == ["a", "d"]
    with pytest.raises(KeyError):
        check.levels_wrong({"a": 0.7}, expected, 0.7)


def test_missing_in_order_counts_steps_out_of_order():
    observed = [(0,), (1,), (1,), (2,), (3,), (2,)]
    assert check.missing_in_order(observed, [(0,), (1,), (2,), (3,)]) == 0
    assert check.missing_in_order(observed, [(3,), (2,)]) == 0
    assert check.missing_in_order(observed, [(3,), (1,)]) == 1
    assert check.missing_in_order(observed, [(2,), (0,), (4,)]) == 2
    with pytest.raises(spice.SimulationError):
        check.missing_in_order(observed, [])


def test_pattern_codes_give_every_pin_its_own_levels():
    codes = {pin: tuple(pattern for pattern in (check.pattern_codes(phase) for phase in range(check.PATTERN_PHASES)))
             for pin in check.PATTERN_PINS}
    levels = {pin: tuple(c >> int(pin[1:]) & 1 if pin.startswith("c") else s >> int(pin[1:]) & 1 for c, s in codes[pin])
              for pin in check.PATTERN_PINS}
    assert len(set(levels.values())) == len(check.PATTERN_PINS)
    assert (0,) * check.PATTERN_PHASES not in levels.values()


def test_sample_words_refuses_an_undecided_level():
    import numpy as np
    time = np.linspace(0, 1e-9, 11)
    data = spice.Vectors("run.raw", {"time": time, "v(a)": np.full(11, 0.7), "v(b)": np.full(11, 0.3)})
    assert check.sample_words(data, ["a"], [0.5e-9], 0.7) == [(1,)]
    with pytest.raises(spice.SimulationError):
        check.sample_words(data, ["a", "b"], [0.5e-9], 0.7)
    with pytest.raises(spice.SimulationError):
        check.sample_words(data, ["a"], [2e-9], 0.7)


# THE CHECK IN NGSPICE

def test_the_check_passes_on_the_logic_and_fails_on_crossed_bridges(tmp_path):
    passed = check.run(tmp_path / "right", 0.7)
    assert all(not wrong for wrong in passed["errors"].values()) and passed["search_missing"] == 0
    band = check.run(tmp_path / "band", 0.7, exchange=("b0", "b2"))
    assert band["search_missing"] > 0
    samplers = check.run(tmp_path / "samplers", 0.7, exchange=("q0", "q12"))
    assert samplers["errors"]["harmonic"]
    trim = check.run(tmp_path / "trim", 0.7, exchange=("c3", "s3"))
    assert trim["errors"]["pattern3"]


def test_lines_refuse_read_bits_the_wrapper_does_not_carry():
    with pytest.raises(spice.SimulationError):
        cosim.lines("logic", read_bits=9)
