import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_devices(text):
    out, fingers, devices = merge_fingers.merge(text)
    found = {}
    for line in out.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], params)
    return out, fingers, devices, found


def test_parallel_fingers_become_one_device_with_junction_per_net():
    out, fingers, devices, found = merged_devices((CASES / "merge_fingers.spice").read_text())
    assert (fingers, devices) == (7, 4)
    nodes, params = found["X0"]
    assert nodes == ["A", "G", "B", "VSS"]
    assert params["m"] == "3" and params["w"] == "2u" and params["l"] == "0.13u"
    # Net A holds 0.4 + 0.2 + 0.2 pF of junction over three fingers, net B 0.2 + 0.6 + 0.
    assert float(params["ad"]) == pytest.approx(0.8e-12 / 3, rel=1e-6, abs=0.0)
    assert float(params["as"]) == pytest.approx(0.8e-12 / 3, rel=1e-6, abs=0.0)
    assert float(params["pd"]) == pytest.approx(4.8e-6 / 3, rel=1e-6, abs=0.0)
    assert float(params["ps"]) == pytest.approx(4.8e-6 / 3, rel=1e-6, abs=0.0)


def test_unequal_junctions_stay_on_their_nets():
    text = (CASES / "merge_fingers.spice").read_text().replace("X1 B G A", "X1 A G B")
    _, _, _, found = merged_devices(text)
    _, params = found["X0"]
    # X1 now puts its 0.6 pF on A and 0.2 pF on B.
    assert float(params["ad"]) == pytest.approx(1.2e-12 / 3, rel=1e-6, abs=0.0)
    assert float(params["as"]) == pytest.approx(0.4e-12 / 3, rel=1e-6, abs=0.0)


def test_shorted_dummies_keep_both_junctions():
    _, _, _, found = merged_devices((CASES / "merge_fingers.spice").read_text())
    _, params = found["X3"]
    assert params["m"] == "2"
    # Each dummy has 0.4 pF on VSS, so a merged finger carries 0.2 pF a side.
    assert float(params["ad"]) == pytest.approx(0.2e-12, rel=1e-6, abs=0.0)
    assert float(params["as"]) == pytest.approx(0.2e-12, rel=1e-6, abs=0.0)


def test_other_widths_gates_and_elements_stay_apart():
    out, _, _, found = merged_devices((CASES / "merge_fingers.spice").read_text())
    assert found["X5"][1]["m"] == "1" and found["X5"][1]["w"] == "1u"
    assert found["X6"][1]["m"] == "1"
    for line in ("X7 A B cap_cmim l=5u w=5u", "C0 A VSS 1.5f", "C1 A B 0.2f", ".ends cell"):
        assert line in out.splitlines()


@pytest.mark.parametrize("bad", [
    "X9 A G B VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u stray\n",
    "X9 A G B VSS sg13_lv_nmos ad=0.4q pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u\n",
    "X9 A G B VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u m=2\n",
    "+ w=2u\n",
])
def test_garbled_netlist_is_refused(bad):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(bad + (CASES / "merge_fingers.spice").read_text())


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A B\nC0 A B 1f\n.ends empty\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(source), "-o", str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
