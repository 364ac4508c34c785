import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import sense_core  # noqa: E402

# matched devices: (gate net, drain net) of each twin; the source is the common tail
PAIRS = {
    "pair": (("sab", "sa"), ("sa", "sab"), "tail_p"),
    "pull": (("sab", "sa"), ("sa", "sab"), "tail_n"),
}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return sense_core.build(tmp_path_factory.mktemp("layout") / "sense_core.gds")


def fingers(rows):
    """Every drawn gate with its row, centre, length and the nets of the columns beside it."""
    found = []
    for row in rows:
        for strip in row.strips:
            columns = {round(x, 4): net for x, net in strip.columns}
            for x, length, net in strip.gates:
                left = columns.get(round(x - sense_core.SD / 2, 4))
                right = columns.get(round(x + length + sense_core.SD / 2, 4))
                found.append({"row": row.top, "x": x + length / 2, "length": length, "gate": net,
                              "left": left, "right": right})
    return found


def device(found, gate, drain, source):
    return [f for f in found if f["gate"] == gate and {f["left"], f["right"]} == {drain, source}]


@pytest.mark.parametrize("name", PAIRS)
def test_pair_shares_one_centroid(rows, name):
    first, second, source = PAIRS[name]
    found = fingers(rows)
    a, b = device(found, *first, source), device(found, *second, source)
    assert a and len(a) == len(b)
    centre_a = sum(f["x"] for f in a) / len(a)
    centre_b = sum(f["x"] for f in b) / len(b)
    assert centre_a == pytest.approx(centre_b, abs=0.005)
    assert sum(f["row"] for f in a) / len(a) == pytest.approx(sum(f["row"] for f in b) / len(b), abs=0.005)


@pytest.mark.parametrize("name", PAIRS)
def test_pair_fingers_face_both_ways(rows, name):
    first, second, source = PAIRS[name]
    found = fingers(rows)
    for gate, drain in (first, second):
        sides = {"left" if f["left"] == drain else "right" for f in device(found, gate, drain, source)}
        assert sides == {"left", "right"}, f"{name}: every finger gated by {gate} has its drain on one side"


def test_translated_pair_is_caught(monkeypatch, tmp_path):
    """The pair drawn as a translated copy, two fingers each, must fail both checks."""

    def translated(a_drain, a_gate, b_drain, b_gate, tail, device):
        w, l, _ = sense_core.DEVICES[device]
        half = [a_drain, (a_gate, l), tail, (b_gate, l), b_drain]
        return half + [None] + half, w / 2

    monkeypatch.setattr(sense_core, "pair_sequence", translated)
    found = fingers(sense_core.build(tmp_path / "translated.gds"))
    first, second, source = PAIRS["pair"]
    a, b = device(found, *first, source), device(found, *second, source)
    assert abs(sum(f["x"] for f in a) / len(a) - sum(f["x"] for f in b) / len(b)) > 0.1
    assert {"left" if f["left"] == first[1] else "right" for f in a} != {"left", "right"}


# trim units: the gate and node of each twin
BANK_UNITS = {f"trim{bit}": ((f"trimp{bit}", "sa"), (f"trimn{bit}", "sab")) for bit in range(1, 4)}
BANK_UNITS.update({
    "trim0_on": (("trimp0", "sa"), ("trimn0", "sab")),
    "trim0_off": (("trimp0b", "sa"), ("trimn0b", "sab")),
    "half_off": (("trimhalfnb", "sa"), ("trimhalfpb", "sab")),
    "half_on": (("trimhalfn", "sa"), ("trimhalfp", "sab")),
})


def unit(found, gate, node):
    return device(found, gate, node, node)


@pytest.mark.parametrize("name", BANK_UNITS)
def test_bank_unit_mirrors_its_twin(rows, name):
    found = fingers(rows)
    first, second = (unit(found, *twin) for twin in BANK_UNITS[name])
    assert len(first) == 1 and len(second) == 1
    assert first[0]["row"] == second[0]["row"]
    assert first[0]["length"] == second[0]["length"]
    assert first[0]["x"] == pytest.approx(-second[0]["x"], abs=0.001)


# a listed miss: split units cost the range its margin (the note on the split trim units)
@pytest.mark.xfail(strict=True, reason="trim units are whole, mirror pairs at -x and +x")
@pytest.mark.parametrize("name", BANK_UNITS)
def test_bank_unit_shares_one_centroid(rows, name):
    found = fingers(rows)
    first, second = (unit(found, *twin) for twin in BANK_UNITS[name])
    assert abs(first[0]["x"] - second[0]["x"]) <= 0.005
