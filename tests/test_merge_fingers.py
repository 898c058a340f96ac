# ============================================================================
# test_merge_fingers.py: tests of the extraction's finger merge
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import merge_fingers as mf  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    """name -> (nodes, parameters) of every MOS line"""
    out = {}
    for line in lines:
        match = mf.MOS.match(line)
        if match:
            name, d, g, s, b, model, rest = match.groups()
            out[name] = ((d, g, s, b, model), {k: mf.value(v) if k != "ng" else int(v)
                                                for k, v in mf.params(rest).items()})
    return out


@pytest.fixture
def merged():
    return mf.merge((CASES / "fingers.spice").read_text().splitlines())


# ---- joining

def test_parallel_fingers_join(merged):
    dev = devices(merged)
    assert sorted(dev) == ["X0", "X3", "X4", "X6"]
    nodes, p = dev["X0"]
    assert nodes == ("tp", "g1", "vss", "vss", "sg13_lv_nmos")
    assert p["w"] == pytest.approx(6e-6)
    assert p["ng"] == 3
    assert p["l"] == pytest.approx(0.13e-6)


def test_reversed_finger_areas_go_to_their_nodes(merged):
    # X1 has tp on its source side: its as/ps belong to X0's drain
    _, p = devices(merged)["X0"]
    assert p["ad"] == pytest.approx(0.4e-12 + 0.5e-12 + 0.4e-12)
    assert p["as"] == pytest.approx(0.2e-12 + 0.3e-12 + 0.2e-12)
    assert p["pd"] == pytest.approx(2.4e-6 + 2.8e-6 + 2.4e-6)
    assert p["ps"] == pytest.approx(1.2e-6 + 1.8e-6 + 1.2e-6)


def test_dummy_dropped_and_a_shorted_channel_kept():
    lines = ["X0 vss vss vss vss sg13_lv_nmos w=1e-06 l=0.13u",
             "X1 itail itail itail itail sg13_lv_pmos w=2e-06 l=0.13u",
             "X2 a a a vss sg13_lv_nmos w=1e-06 l=0.13u",
             "C0 a vss 1f"]
    out = mf.merge(lines)
    assert sorted(devices(out)) == ["X2"]
    assert "C0 a vss 1f" in out


def test_other_drain_or_length_stays_apart(merged):
    dev = devices(merged)
    assert dev["X3"][1]["ng"] == 1 and dev["X3"][0][0] == "tn"
    assert dev["X4"][1]["w"] == pytest.approx(3e-6) and dev["X4"][1]["ng"] == 2
    assert dev["X6"][1]["l"] == pytest.approx(0.26e-6) and dev["X6"][1]["w"] == pytest.approx(1.5e-6)


def test_total_width_kept(merged):
    src = devices((CASES / "fingers.spice").read_text().splitlines())
    out = devices(merged)
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        total = lambda d: sum(p["w"] for nodes, p in d.values() if nodes[4] == model)
        assert total(out) == pytest.approx(total(src))


def test_other_lines_kept_in_order(merged):
    assert merged[0].startswith("*")
    assert merged[1] == ".subckt core tp tn vss avdd"
    assert "C0 tp vss 12.5f" in merged
    assert merged[-1] == ".ends"


# ---- bad input

def test_garbled_parameter_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.4q"])


def test_missing_width_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 d g s b sg13_lv_nmos l=0.13u"])


def test_continuation_line_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 d g s b sg13_lv_nmos w=2u", "+ l=0.13u"])


def test_conflicting_finger_parameter_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 d g s b sg13_lv_nmos w=2u l=0.13u m=1",
                  "X1 d g s b sg13_lv_nmos w=2u l=0.13u m=2"])


def test_netlist_without_mos_fails(tmp_path):
    src = tmp_path / "empty.spice"
    src.write_text(".subckt core a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(mf.NetlistError):
        mf.main(str(src), str(tmp_path / "out.spice"))
