import pathlib

import pytest

import bitline_signal as signal

CASES = pathlib.Path(__file__).parent / "cases"


def ramp_read(bl_step=0.1, iso_edge="fall"):
    """iso crosses 0.9 V at 1.5 ns; bl climbs bl_step per ns from 0.6 V; blb stays at 0.6 V."""
    time = [index * 0.1e-9 for index in range(31)]
    bl = [0.6 + bl_step * t / 1e-9 for t in time]
    blb = [0.6] * len(time)
    if iso_edge == "fall":
        iso = [1.8 if t <= 1e-9 else max(0.0, 1.8 - 1.8 * (t - 1e-9) / 1e-9) for t in time]
    else:
        iso = [0.0 if t <= 1e-9 else min(1.8, 1.8 * (t - 1e-9) / 1e-9) for t in time]
    return time, bl, blb, iso, [1.8] * len(time)


def write_wrdata(path, columns):
    time = columns[0]
    with open(path, "w") as out:
        for index, t in enumerate(time):
            out.write(" ".join(f"{t:.8e} {column[index]:.8e}" for column in columns[1:]) + "\n")


def test_signal_of_a_one():
    time, bl, blb, iso, vdd = ramp_read()
    assert signal.signal_at_isolation(time, bl, blb, iso, vdd, 0, 3e-9) == pytest.approx(0.15, abs=1e-6)


def test_signal_of_a_zero_is_negative():
    time, bl, blb, iso, vdd = ramp_read(bl_step=-0.1)
    assert signal.signal_at_isolation(time, bl, blb, iso, vdd, 0, 3e-9) == pytest.approx(-0.15, abs=1e-6)


def test_lines_taken_in_order():
    time, bl, blb, iso, vdd = ramp_read()
    assert signal.signal_at_isolation(time, blb, bl, iso, vdd, 0, 3e-9) == pytest.approx(-0.15, abs=1e-6)


def test_rising_iso_is_not_taken():
    time, bl, blb, iso, vdd = ramp_read(iso_edge="rise")
    with pytest.raises(signal.MeasureError):
        signal.signal_at_isolation(time, bl, blb, iso, vdd, 0, 3e-9)


def test_threshold_follows_supply():
    time, bl, blb, iso, _ = ramp_read()
    # at 1.2 V the half-supply crossing of the same iso ramp comes at 1 + 1.2/1.8 ns
    assert signal.signal_at_isolation(time, bl, blb, iso, [1.2] * len(time), 0, 3e-9) == pytest.approx(0.1 * (1 + 1.2 / 1.8), abs=1e-6)


def test_window_without_edge_fails():
    time, bl, blb, iso, vdd = ramp_read()
    with pytest.raises(signal.MeasureError):
        signal.signal_at_isolation(time, bl, blb, iso, vdd, 2.6e-9, 3e-9)


def test_charge_sharing_known_answer():
    assert signal.charge_sharing(1.05, 0.6, 18, 36) == pytest.approx(0.15)
    assert signal.charge_sharing(0.0, 0.6, 18, 36) == pytest.approx(-0.2)


def test_charge_sharing_rejects_bad_capacitance():
    with pytest.raises(signal.MeasureError):
        signal.charge_sharing(1.05, 0.6, 0, 36)


def test_worst_error_in_both_orders():
    pairs = [(100.0, 110.0), (140.0, 150.0)]
    assert signal.worst_error_pct(pairs) == pytest.approx(100 * 10 / 110)
    assert signal.worst_error_pct(pairs[::-1]) == pytest.approx(100 * 10 / 110)


def test_worst_error_counts_a_low_reading():
    assert signal.worst_error_pct([(60.0, 150.0), (150.0, 150.0)]) == pytest.approx(60.0)
    assert signal.worst_error_pct([(150.0, 150.0), (60.0, 150.0)]) == pytest.approx(60.0)


def test_readout_from_files(tmp_path, capsys):
    write_wrdata(tmp_path / "readout_one.txt", ramp_read())
    (tmp_path / "readout_window.txt").write_text("0 3e-9\n")
    signal.readout(tmp_path)
    assert capsys.readouterr().out.strip() == "signal_one_mv = 150.0000"


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "readout_window.txt").write_text("0 3e-9\n")
    with pytest.raises(OSError):
        signal.readout(tmp_path)


def test_garbled_waveform_fails():
    with pytest.raises(signal.MeasureError):
        signal.read_wrdata(CASES / "garbled_wrdata.txt", 4)


def test_missing_folder_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        signal.main(["bitline_signal.py", "readout"])
