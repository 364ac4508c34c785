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


def two_reads(pedestal_slope):
    """The read of ramp_read, then from 3.1 ns a pedestal read: iso crosses 0.9 V at 4.5 ns and bl
    moves pedestal_slope per ns from blb's 0.6 V from 3 ns, so the pedestal is 1.5 ns of it."""
    first = ramp_read()
    time = [3.1e-9 + index * 0.1e-9 for index in range(30)]
    iso = [1.8 if t <= 4e-9 else max(0.0, 1.8 - 1.8 * (t - 4e-9) / 1e-9) for t in time]
    bl = [0.6 + pedestal_slope * (t - 3e-9) / 1e-9 for t in time]
    second = (time, bl, [0.6] * len(time), iso, [1.8] * len(time))
    return [list(a) + list(b) for a, b in zip(first, second)]


def write_readout(folder, pedestal_slope=0.002, held_mv=0.0):
    """Both reads, their windows, and the pedestal read's cell held_mv off bl."""
    reads = two_reads(pedestal_slope)
    write_wrdata(folder / "readout_one.txt", reads)
    time, bl = reads[0], reads[1]
    write_wrdata(folder / "readout_pedestal.txt", [time, [level + held_mv / 1000 for level in bl], bl])
    (folder / "readout_window.txt").write_text("0 3e-9\n")
    (folder / "readout_pedestal_window.txt").write_text("3e-9 6e-9\n")


def test_readout_from_files(tmp_path, capsys):
    write_readout(tmp_path)
    signal.readout(tmp_path)
    assert capsys.readouterr().out.splitlines() == ["signal_one_mv = 150.0000", "read_pedestal_mv = 3.0000"]


def test_pedestal_under_the_reference_is_negative(tmp_path, capsys):
    write_readout(tmp_path, pedestal_slope=-0.004)
    signal.readout(tmp_path)
    assert capsys.readouterr().out.splitlines()[1] == "read_pedestal_mv = -6.0000"


def test_cell_not_held_at_the_precharge_level_fails(tmp_path):
    write_readout(tmp_path, held_mv=3)
    with pytest.raises(signal.MeasureError):
        signal.readout(tmp_path)


def test_missing_pedestal_window_fails(tmp_path):
    write_readout(tmp_path)
    (tmp_path / "readout_pedestal_window.txt").unlink()
    with pytest.raises(OSError):
        signal.readout(tmp_path)


@pytest.mark.parametrize("window", ["3e-9\n", "6e-9 3e-9\n", "3e-9 6e-9 7e-9\n", "3e-9 6e-O\n"])
def test_garbled_pedestal_window_fails(tmp_path, window):
    write_readout(tmp_path)
    (tmp_path / "readout_pedestal_window.txt").write_text(window)
    with pytest.raises((signal.MeasureError, ValueError)):
        signal.readout(tmp_path)


def test_pedestal_window_without_isolation_fails(tmp_path):
    write_readout(tmp_path)
    (tmp_path / "readout_pedestal_window.txt").write_text("4.6e-9 6e-9\n")
    with pytest.raises(signal.MeasureError):
        signal.readout(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_readout(tmp_path)
    (tmp_path / "readout_one.txt").unlink()
    with pytest.raises(OSError):
        signal.readout(tmp_path)


def test_garbled_waveform_fails():
    with pytest.raises(signal.MeasureError):
        signal.read_wrdata(CASES / "garbled_wrdata.txt", 4)


def test_missing_folder_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        signal.main(["bitline_signal.py", "readout"])
