import numpy as np
import pytest

from areastrobe import mismatch

PAIR = """
.subckt pair inp inn outp outn tail vss
Nin1 outn inp tail vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 $ input device
Nin2 outp inn tail vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15
Cw outp vss {0.15f*wire_scale}
.ends
.subckt stage a b c d vss
xone a b c d tail vss pair
Ntail tail a vss vss nmos_lvt l=20n nfin=2 m=4
.ends
"""


def test_split_devices_become_separate_instances():
    lines, transistors = mismatch.flatten(PAIR, ["xfirst p n q r 0 stage"])
    assert len(transistors) == 8 + 8 + 4
    assert len(set(transistors)) == len(transistors)
    inputs = [line for line in lines if "_xone_Nin1" in line.split()[0]]
    assert len(inputs) == 8
    # nodes of the inner instance map to the outer ports, internal nodes get the path
    assert inputs[0].split()[1:5] == ["r", "p", "xfirst_tail", "0"]
    assert all("m=" not in line for line in lines)
    assert any(line.startswith("Cxfirst_xone_Cw q 0 {0.15f*wire_scale}") for line in lines)


def test_each_instance_draws_its_own_offset():
    lines, transistors = mismatch.flatten(PAIR, ["xfirst p n q r 0 stage", "xsecond p n s t 0 stage"])
    drawn, draws = mismatch.with_offsets(lines, transistors, seed=7)
    first = [draws[name] for name in transistors if "first" in name]
    second = [draws[name] for name in transistors if "second" in name]
    assert len(first) == len(second) == 20
    assert len(set(draws.values())) == len(draws)
    assert not np.allclose(first, second)
    assert all("delvtrand=" in line for line in drawn if line.startswith("N"))


def test_draws_repeat_for_a_seed_and_change_with_it():
    lines, transistors = mismatch.flatten(PAIR, ["xfirst p n q r 0 stage"])
    _, one = mismatch.with_offsets(lines, transistors, seed=3)
    _, again = mismatch.with_offsets(lines, transistors, seed=3)
    _, other = mismatch.with_offsets(lines, transistors, seed=4)
    assert one == again
    assert one != other


def test_offsets_have_the_specified_sigma():
    instances = [f"x{k} p n q{k} r{k} 0 stage" for k in range(100)]
    lines, transistors = mismatch.flatten(PAIR, instances)
    _, draws = mismatch.with_offsets(lines, transistors, seed=11)
    values = np.array(list(draws.values()))
    assert values.size == 2000
    assert np.std(values) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_an_instance_may_continue_on_a_second_line():
    lines, transistors = mismatch.flatten(PAIR, ["xfirst p n\n+ q r 0 stage\n"])
    assert len(transistors) == 20
    assert any(line.split()[1:5] == ["r", "p", "xfirst_tail", "0"] for line in lines)


@pytest.mark.parametrize("text, top", [
    (PAIR, ["xbad p n q 0 stage"]),
    (PAIR, ["xbad p n q r 0 missing"]),
    (".subckt loose a b\nN1 a b a b nmos_lvt nfin=1\n", ["x1 p q loose"]),
    (PAIR + ".subckt pair a b\n.ends\n", ["xfirst p n q r 0 stage"]),
])
def test_broken_netlists_are_refused(text, top):
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(text, top)
