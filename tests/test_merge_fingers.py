import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

HEAD = ".subckt ring VDD VSS A B G"
TAIL = ".ends ring"


def finger(name, drain, gate, source, ad, as_, pd, ps, w="1u", l="0.13u", model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} VSS {model} ad={ad} pd={pd} as={as_} ps={ps}"
            f" w={w} l={l} pre_layout=0")


def devices(text):
    found = []
    for line in text:
        if line.startswith("XM"):
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            found.append((fields[1:6], {k: float(v) if k != "pre_layout" else v
                                        for k, v in params.items()}))
    return found


def test_parallel_fingers_become_one_device_with_summed_diffusions():
    lines = [HEAD,
             finger("X0", "A", "G", "B", "0.3p", "0.1p", "2u", "1u"),
             finger("X1", "A", "G", "B", "0.2p", "0.4p", "3u", "5u"),
             "Cw0 A B 1e-15", TAIL]
    text, count = merge_fingers.merge(lines)
    assert count == 1
    [(nets, params)] = devices(text)
    assert nets == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert params["w"] == pytest.approx(2e-6)
    assert params["ng"] == 2
    assert params["ad"] == pytest.approx(0.5e-12)
    assert params["as"] == pytest.approx(0.5e-12)
    assert params["pd"] == pytest.approx(5e-6)
    assert params["ps"] == pytest.approx(6e-6)
    assert params["pre_layout"] == "0"
    assert "Cw0 A B 1e-15" in text
    assert text[0] == HEAD and text[-1] == TAIL


def test_swapped_drain_and_source_keep_their_diffusions():
    # X1 is drawn with B as its drain: its ad belongs to B, the merged device's source
    lines = [HEAD,
             finger("X0", "A", "G", "B", "0.3p", "0.1p", "2u", "1u"),
             finger("X1", "B", "G", "A", "0.7p", "0.05p", "7u", "0.5u"),
             TAIL]
    text, count = merge_fingers.merge(lines)
    assert count == 1
    [(nets, params)] = devices(text)
    assert (nets[0], nets[2]) == ("A", "B")
    assert params["ad"] == pytest.approx(0.35e-12)
    assert params["as"] == pytest.approx(0.8e-12)
    assert params["pd"] == pytest.approx(2.5e-6)
    assert params["ps"] == pytest.approx(8e-6)


@pytest.mark.parametrize("first, second", [("1u", "1.5u"), ("1.5u", "1u")])
def test_unequal_finger_widths_stay_apart_in_either_order(first, second):
    lines = [HEAD,
             finger("X0", "A", "G", "B", "0.3p", "0.1p", "2u", "1u", w=first),
             finger("X1", "A", "G", "B", "0.3p", "0.1p", "2u", "1u", w=second),
             TAIL]
    text, count = merge_fingers.merge(lines)
    assert count == 2
    assert sorted(params["w"] for _, params in devices(text)) == pytest.approx([1e-6, 1.5e-6])


def test_other_gate_length_or_model_stays_apart():
    lines = [HEAD,
             finger("X0", "A", "G", "B", "0.3p", "0.1p", "2u", "1u"),
             finger("X1", "A", "G", "B", "0.3p", "0.1p", "2u", "1u", l="0.26u"),
             finger("X2", "A", "G", "B", "0.3p", "0.1p", "2u", "1u", model="sg13_lv_pmos"),
             finger("X3", "A", "B", "G", "0.3p", "0.1p", "2u", "1u"),
             TAIL]
    _, count = merge_fingers.merge(lines)
    assert count == 4


def test_garbled_device_line_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([HEAD, "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u ad=0.1q as=0 pd=0 ps=0",
                             TAIL])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([HEAD, "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u", TAIL])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([HEAD, "X0 A G B VSS mystery w=1u l=0.13u ad=0 as=0 pd=0 ps=0", TAIL])


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(empty), str(tmp_path / "out")])
