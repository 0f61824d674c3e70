# Finger joining tests

from pathlib import Path

import pytest

from quarel import extract

CASES = Path(__file__).parent / "cases" / "extract"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_join():
    print("two fingers on the same nets, drawn in either direction, become one device of ng 2")
    text, before, after = extract.join((CASES / "fingers.spice").read_text())
    assert (before, after) == (5, 4)
    joined = [words for words in devices(text) if words[0] == "X0"][0]
    params = dict(word.split("=") for word in joined[6:])
    assert params["ng"] == "2"
    assert float(params["w"]) == pytest.approx(10e-6)
    assert float(params["ad"]) == pytest.approx(1.9e-12)


def test_other_elements_kept():
    print("a finger on another net, another length, the resistor and the capacitor stay")
    text, _, _ = extract.join((CASES / "fingers.spice").read_text())
    names = [words[0] for words in devices(text)]
    assert names == ["X0", "X2", "X3", "X4", "X5"]
    assert "Cw0 A VSS 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt pair A B VDD VSS"


def test_garbled_line_fails():
    print("a MOS line with a parameter and no value")
    with pytest.raises(extract.ExtractError):
        extract.join("X0 A G VSS VSS sg13_hv_nmos w=5u l\n")
    with pytest.raises(extract.ExtractError):
        extract.join("X0 A G VSS VSS sg13_hv_nmos w=5q l=1u\n")


def test_netlist_without_mos_fails(tmp_path):
    print("a netlist with no MOS is no extraction of these cells")
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A\nR1 A 0 1k\n.ends empty\n")
    assert extract.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_series_segments_join():
    print("three segments through inner nets become one resistor of their summed length")
    text, before, after = extract.join_series((CASES / "segments.spice").read_text())
    assert (before, after) == (4, 2)
    resistors = [words for words in devices(text) if words[4] == "rhigh"]
    assert [words[0] for words in resistors] == ["X1", "X4"]
    assert resistors[0][1:4] == ["G", "VSS", "VSS"]
    assert resistors[0][5] == "l=127.5u"
    assert "net_1" not in text and "net_2" not in text


def test_inner_capacitance_kept():
    print("the wiring capacitance of the inner nets is split between the resistor's ends")
    text, _, _ = extract.join_series((CASES / "segments.spice").read_text())
    total = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            pair = tuple(sorted(words[1:3]))
            total[pair] = total.get(pair, 0) + float(words[3])
    assert total[("G", "VSS")] == pytest.approx(1e-15)
    assert total[("A", "G")] == pytest.approx(4.5e-15)
    assert total[("A", "VSS")] == pytest.approx(0.5e-15)
    assert ("VSS", "VSS") not in total


def test_resistor_loop_fails():
    print("segments that close a loop have no outer end")
    loop = ".subckt ring A\nX1 n1 n2 A rhigh l=1u w=0.5u\nX2 n2 n1 A rhigh l=1u w=0.5u\n.ends ring\n"
    with pytest.raises(extract.ExtractError):
        extract.join_series(loop)


def test_small_couplings_grounded():
    print("a coupling under 0.1 fF goes to ground at both nets, and parallel capacitors are summed")
    netlist = ".subckt cell A B VSS\nC1 A B 5e-17\nC2 A VSS 1e-15\nC3 B A 2e-15\nC4 A B 1e-16\n.ends cell\n"
    text, before, after = extract.lump_capacitors(netlist)
    assert (before, after) == (4, 3)
    total = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            total[tuple(sorted(words[1:3]))] = float(words[3])
    assert total[("A", "VSS")] == pytest.approx(1.05e-15)
    assert total[("B", "VSS")] == pytest.approx(0.05e-15)
    assert total[("A", "B")] == pytest.approx(2.1e-15)
