"""Parallel transistor merge on small netlists with known answers"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
import plain_ngspice  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ".subckt pair a b g vss\n"
TAIL = ".ends pair\n"


def devices(text):
    """Merged transistor lines by their nets, as dictionaries of parameters."""
    found = {}
    for line in text.splitlines():
        if line.startswith("Xmerged"):
            words = line.split()
            found[tuple(words[1:5])] = {key: value for key, value in
                                        (word.split("=") for word in words[6:])}
    return found


def test_opposite_fingers_add_up():
    # Two fingers of one device, the second drawn with source and drain swapped
    text = HEAD + (
        "X0 b g a vss sg13_lv_nmos ad=1p pd=2u as=3p ps=14u w=1.6u l=0.5u pre_layout=0\n"
        "X1 a g b vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1.6u l=0.5u pre_layout=0\n"
        "C0 a vss 1f\n") + TAIL
    merged, transistors, count = merge(text)
    assert (transistors, count) == (2, 1)
    device = devices(merged)[("a", "g", "b", "vss")]
    assert float(device["w"]) == pytest.approx(1.6e-6)
    assert (device["ng"], device["m"], device["pre_layout"]) == ("1", "2", "0")
    assert float(device["ad"]) == pytest.approx(4e-12)
    assert float(device["as"]) == pytest.approx(4e-12)
    assert float(device["pd"]) == pytest.approx(10e-6)
    assert float(device["ps"]) == pytest.approx(5e-6)
    assert "C0 a vss 1f" in merged


def test_junctions_follow_the_orientation():
    # Unequal drain and source areas in both orders
    for drain_first in (True, False):
        line = ("X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=9p ps=4u w=2u l=0.13u"
                if drain_first else "X0 b g a vss sg13_lv_nmos ad=9p pd=4u as=1p ps=2u w=2u l=0.13u")
        device = devices(merge(HEAD + line + "\n" + TAIL)[0])[("a", "g", "b", "vss")]
        assert float(device["ad"]) == pytest.approx(1e-12)
        assert float(device["as"]) == pytest.approx(9e-12)
        assert float(device["pd"]) == pytest.approx(2e-6)


def test_different_devices_stay_apart():
    text = HEAD + (
        "X0 a g b vss sg13_lv_nmos w=1u l=0.13u\n"
        "X1 a b g vss sg13_lv_nmos w=1u l=0.13u\n"
        "X2 a g b vss sg13_lv_nmos w=1u l=0.5u\n"
        "X3 a g b vss sg13_lv_nmos w=2u l=0.13u\n"
        "X4 a g b vss sg13_lv_pmos w=1u l=0.13u\n"
        "X5 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2\n"
        "X7 b g a vss sg13_lv_nmos w=1u l=0.13u\n"
        "X6 a b vss rppd l=0.6u w=4u b=0\n") + TAIL
    merged, transistors, count = merge(text)
    assert (transistors, count) == (7, 6)
    assert "X6 a b vss rppd l=0.6u w=4u b=0" in merged
    doubled = [line for line in merged.splitlines() if " m=2 " in line]
    assert len(doubled) == 1 and "sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1" in doubled[0]


def test_fingers_of_the_extraction_merge_into_few_devices():
    lines = [f"X{n} {'t' if n % 2 else 'vss'} i {'vss' if n % 2 else 't'} vss sg13_lv_nmos "
             f"ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.5u pre_layout=0" for n in range(160)]
    merged, transistors, count = merge(HEAD + "\n".join(lines) + "\n" + TAIL)
    assert (transistors, count) == (160, 1)
    device = next(iter(devices(merged).values()))
    assert float(device["w"]) == pytest.approx(1.6e-6)
    assert device["m"] == "160"
    assert float(device["as"]) == pytest.approx(0.304e-12)


@pytest.mark.parametrize("text", [
    HEAD + "X0 a g b vss sg13_lv_nmos w=1u l=0.13u garbage\n" + TAIL,
    HEAD + "X0 a g b vss sg13_lv_nmos w=1u\n" + TAIL,
    HEAD + "X0 a g b vss sg13_lv_nmos w=1x l=0.13u\n" + TAIL,
    HEAD + "M0 a g b vss nch w=1u l=0.13u\n" + TAIL,
    HEAD + "X0 a g b vss sg13_lv_nmos w=1u l=0.13u m=2\n" + TAIL,
    HEAD + "X0 a g b vss sg13_lv_nmos w=1u l=0.13u\n",
    "",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, merge_fingers.__file__, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


def test_merged_pair_keeps_its_gate_capacitance(tmp_path):
    # Sixteen fingers of an input device with the extraction's junctions, flat and merged
    kit = plain_ngspice.kit_folder()
    fingers = [f"Xf{n} {'d gx s' if n % 2 else 's gx d'} 0 sg13_lv_nmos w=4u l=0.13u "
               f"ad=0.76p pd=4.38u as=1.06p ps=6.53u pre_layout=0" for n in range(16)]
    flat = ".subckt pair d gx s\n" + "\n".join(fingers) + "\n.ends pair\n"
    merged = merge(flat)[0]
    deck = ["gate capacitance, flat and merged",
            f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
            flat.replace("pair", "flat"), merged.replace("pair", "joined"),
            "Vflat gflat 0 dc 0.85 ac 1", "Vjoined gjoined 0 dc 0.85 ac 1",
            "Vd d 0 0.84", "Vs s 0 0.3",
            "X1 d gflat s flat", "X2 d gjoined s joined",
            ".control", "ac lin 1 1e6 1e6",
            "let cflat = -imag(i(vflat))/(2*pi*1e6)*1e15",
            "let cjoined = -imag(i(vjoined))/(2*pi*1e6)*1e15",
            'echo "cflat = $&cflat"', 'echo "cjoined = $&cjoined"', ".endc", ".end"]
    osdi = "\n".join(f"osdi {kit / 'osdi' / name}" for name in plain_ngspice.OSDI_MODELS)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi + "\n")
    (tmp_path / "gate.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = plain_ngspice.figures(result.stdout)
    print(f"gate capacitance: flat {values.get('cflat')} fF, merged {values.get('cjoined')} fF")
    assert result.returncode == 0, result.stdout[-2000:]
    assert 60 < values["cflat"] < 90
    assert values["cjoined"] == pytest.approx(values["cflat"], rel=0.002)


# per-finger copy for mismatch runs

def test_per_finger_copy_keeps_every_finger_under_its_own_name():
    text = HEAD + (
        "X0 a g b vss sg13_lv_nmos w=1u l=0.13u\n"
        "X1 b g a vss sg13_lv_nmos w=1u l=0.13u\n"
        "C0 a vss 1f\n") + TAIL
    copy = merge_fingers.per_finger(text)
    print(copy)
    lines = copy.splitlines()
    assert lines[0] == ".subckt pair_fingers a b g vss"
    assert lines[-1] == ".ends pair_fingers"
    assert lines[1:-1] == ["X0 a g b vss sg13_lv_nmos w=1u l=0.13u",
                           "X1 b g a vss sg13_lv_nmos w=1u l=0.13u", "C0 a vss 1f"]


@pytest.mark.parametrize("text", [
    HEAD + "X0 a g b vss sg13_lv_nmos w=1u l=0.13u\n",
    HEAD + "M0 a g b vss nch w=1u l=0.13u\n" + TAIL,
    HEAD + "X0 a g b vss sg13_lv_nmos w=1u l=0.13u\n.ends other\n",
    HEAD + TAIL + HEAD.replace("pair", "twin") + TAIL.replace("pair", "twin"),
])
def test_per_finger_copy_fails_on_garbled_netlists(text):
    with pytest.raises(NetlistError):
        merge_fingers.per_finger(text)


def test_merged_file_holds_both_subcircuits(tmp_path):
    fingers = "".join(f"X{n} {'a g b' if n % 2 else 'b g a'} vss sg13_lv_nmos w=1u l=0.13u\n"
                      for n in range(6))
    source = tmp_path / "pair.spice"
    source.write_text("* pair, extracted\n" + HEAD + fingers + "C0 a vss 2f\n" + TAIL)
    target = tmp_path / "pair_merged.spice"
    result = subprocess.run([sys.executable, merge_fingers.__file__, str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    subcircuits = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subcircuits == ["pair", "pair_fingers"]
    merged, copy = text.split(".subckt pair_fingers")
    assert merged.count("sg13_lv_nmos") == 1 and " m=6 " in merged
    assert copy.count("sg13_lv_nmos") == 6 and " m=" not in copy
