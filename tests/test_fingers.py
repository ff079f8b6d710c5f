import pytest

from conftest import CASES
from musth import fingers
from musth.netlist import NetlistError, joined_lines

PAIR = CASES / "fingers" / "pair.spice"


def merged(lines):
    return {line.split()[0]: line for line in fingers.merge(lines) if line.startswith("X")}


def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def pair_lines():
    return joined_lines(PAIR.read_text().splitlines(), str(PAIR))


def test_fingers_merge_with_areas_per_node():
    found = merged(pair_lines())
    assert found["X0"].split()[1:6] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(found["X0"])
    assert values["m"] == "2" and values["mult"] == "2"
    assert float(values["ad"]) == pytest.approx(0.2)
    assert float(values["pd"]) == pytest.approx(2.0)
    assert float(values["as"]) == pytest.approx(0.6)
    assert float(values["ps"]) == pytest.approx(5.0)
    assert values["w"] == "1" and values["l"] == "0.15"
    assert "X1" not in found


def test_reversed_order_keeps_the_first_orientation():
    lines = pair_lines()
    first, second = lines.index(next(l for l in lines if l.startswith("X0"))), lines.index(
        next(l for l in lines if l.startswith("X1")))
    lines[first], lines[second] = lines[second], lines[first]
    found = merged(lines)
    assert found["X1"].split()[1:4] == ["vss", "g", "a"]
    values = parameters(found["X1"])
    assert float(values["ad"]) == pytest.approx(0.6)
    assert float(values["as"]) == pytest.approx(0.2)
    assert "X0" not in found


def test_unlike_devices_stay_apart():
    found = merged(pair_lines())
    for name in ("X2", "X3", "X4"):
        assert "m" not in parameters(found[name])
    assert "X5" in found and "X6" in found
    assert any(line.startswith("Cw0 a b") for line in fingers.merge(pair_lines()))


def test_output(tmp_path):
    output = tmp_path / "pair.spice"
    assert fingers.main([str(PAIR), str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[0] == "* pair, extracted by Magic, parallel fingers merged by musth/fingers.py"
    assert text.count(" m=2 ") == 1
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("name", ["garbled.spice", "multiple.spice", "missing.spice"])
def test_bad_input_fails(tmp_path, name):
    assert fingers.main([str(CASES / "fingers" / name), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_not_flat_fails():
    with pytest.raises(NetlistError):
        fingers.check_flat(["* nothing"], "case")
