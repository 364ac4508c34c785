import pathlib

import gen_decks

BENCHES = pathlib.Path(gen_decks.__file__).resolve().parent


def test_committed_decks_are_generated():
    for name, lines in (("column", gen_decks.column()), ("readout", gen_decks.readout()), ("retention", gen_decks.retention()),
                        ("latch_history", gen_decks.history())):
        assert (BENCHES / f"{name}.sp").read_text() == "\n".join(lines) + "\n", f"benches/{name}.sp is stale: run make decks"


def test_trim_code_bits():
    assert [gen_decks.Cycle(trim=-15).level(name) for name in gen_decks.TRIM] == [1, 1, 1, 1, 1]
    assert [gen_decks.Cycle(trim=5).level(name) for name in gen_decks.TRIM] == [0, 0, 1, 0, 1]
    assert [gen_decks.Cycle(trim=-8).level(name) for name in gen_decks.TRIM] == [1, 1, 0, 0, 0]
