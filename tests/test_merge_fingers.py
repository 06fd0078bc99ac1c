import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

HEAD = ".subckt core a b g vdd vss\n"
TAIL = "Cw1 a b 1.5e-15\n.ends core\n"


def finger(name, drain, gate, source, bulk="vss", model="sg13_hv_nmos", w="10u", l="2u",
           ad="1.9p", pd="10.38u", source_area="3.4p", ps="20.68u"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={source_area} "
            f"ps={ps} w={w} l={l} pre_layout=0\n")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(token.split("=") for token in fields[6:])


def test_parallel_fingers_become_one_device():
    text = HEAD + finger("X0", "a", "g", "vss") + finger("X1", "a", "g", "vss") + TAIL
    merged, before, after = merge_fingers.merge(text)
    (device,) = devices(merged)
    assert (before, after) == (2, 1)
    assert device[:6] == ["X0", "a", "g", "vss", "vss", "sg13_hv_nmos"]
    values = params(device)
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(3.8e-12)
    assert float(values["as"]) == pytest.approx(6.8e-12)
    assert float(values["pd"]) == pytest.approx(20.76e-6)
    assert float(values["ps"]) == pytest.approx(41.36e-6)


@pytest.mark.parametrize("first, second", [(("a", "vss"), ("vss", "a")), (("vss", "a"), ("a", "vss"))])
def test_a_turned_finger_adds_its_areas_to_the_right_side(first, second):
    text = (HEAD + finger("X0", first[0], "g", first[1], ad="1p", source_area="3p")
            + finger("X1", second[0], "g", second[1], ad="1p", source_area="3p") + TAIL)
    (device,) = devices(merge_fingers.merge(text)[0])
    assert (device[1], device[3]) == first
    values = params(device)
    assert float(values["ad"]) == pytest.approx(4e-12)
    assert float(values["as"]) == pytest.approx(4e-12)


@pytest.mark.parametrize("other", [
    finger("X1", "a", "g", "vss", l="1u"),
    finger("X1", "a", "b", "vss"),
    finger("X1", "b", "g", "vss"),
    finger("X1", "a", "g", "vss", bulk="vdd", model="sg13_hv_pmos"),
])
def test_devices_that_differ_stay_apart(other):
    text = HEAD + finger("X0", "a", "g", "vss") + other + TAIL
    assert len(devices(merge_fingers.merge(text)[0])) == 2


def test_shorted_dummy_is_dropped_and_the_rest_kept_in_order():
    text = (HEAD + finger("X0", "vss", "vss", "vss") + "X5 a vss cap_cmim l=10u w=10u\n"
            + finger("X1", "a", "g", "vss") + TAIL)
    merged = merge_fingers.merge(text)[0].splitlines()
    assert merged[0] == HEAD.strip()
    assert merged[1] == "X5 a vss cap_cmim l=10u w=10u"
    assert merged[2].startswith("X1 a g vss vss sg13_hv_nmos")
    assert merged[3:] == TAIL.strip().splitlines()


def test_continuation_lines_are_joined():
    line = finger("X0", "a", "g", "vss").split(" ")
    text = HEAD + " ".join(line[:8]) + "\n+ " + " ".join(line[8:]) + finger("X1", "a", "g", "vss") + TAIL
    (device,) = devices(merge_fingers.merge(text)[0])
    assert params(device)["ng"] == "2"


@pytest.mark.parametrize("text", [
    HEAD + "X0 a g vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u l=2u\n" + TAIL,
    HEAD + "X0 a g vss vss sg13_hv_nmos ad=1p pd=1u as=1x ps=1u w=1u l=2u\n" + TAIL,
    HEAD + "X0 a g vss vss sg13_hv_nmos ad=1p pd=1u as ps=1u w=1u l=2u\n" + TAIL,
    "+ w=1u\n" + HEAD + TAIL,
])
def test_garbled_devices_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, timeout=60)


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(HEAD + finger("X0", "a", "g", "vss") + finger("X1", "vss", "g", "a") + TAIL)
    done = run(source, tmp_path / "out" / "merged.spice")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out" / "merged.spice").read_text()
    assert text.startswith("* made by layout/merge_fingers.py")
    assert len(devices(text)) == 1


@pytest.mark.parametrize("content", [None, "", HEAD + "X5 a vss cap_cmim l=10u w=10u\n" + TAIL,
                                     finger("X0", "a", "g", "vss")])
def test_command_fails_without_a_usable_netlist(tmp_path, content):
    source = tmp_path / "core.spice"
    if content is not None:
        source.write_text(content)
    done = run(source, tmp_path / "merged.spice")
    assert done.returncode == 1
    assert "merge_fingers" in done.stderr
    assert not (tmp_path / "merged.spice").exists()
