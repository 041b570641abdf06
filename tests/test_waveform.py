import numpy as np
import pytest

from rcc.waveform import WaveformError, crossings, read_table, window_mean


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_read_table_columns(tmp_path):
    path = write(tmp_path, "time v(ref) v(divclk)\n0 0 1.8\n1e-9 1.8 0\n2e-9 0 1.8\n")
    table = read_table(path, ["v(ref)", "v(divclk)"])
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(ref)"]) == [0, 1.8, 0]
    assert list(table["v(divclk)"]) == [1.8, 0, 1.8]


def test_read_table_missing_column(tmp_path):
    path = write(tmp_path, "time v(ref)\n0 0\n1e-9 1.8\n")
    with pytest.raises(WaveformError, match="lacks v\\(divclk\\)"):
        read_table(path, ["v(ref)", "v(divclk)"])


def test_read_table_garbled_value(tmp_path):
    path = write(tmp_path, "time v(ref)\n0 0\n1e-9 abc\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_table(path, ["v(ref)"])


def test_read_table_short_row(tmp_path):
    path = write(tmp_path, "time v(ref)\n0 0\n1e-9\n")
    with pytest.raises(WaveformError, match="whole number"):
        read_table(path, ["v(ref)"])


def test_read_table_missing_or_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(str(tmp_path / "absent.txt"), ["v(ref)"])
    with pytest.raises(WaveformError, match="empty"):
        read_table(write(tmp_path, ""), ["v(ref)"])


def test_read_table_time_backwards(tmp_path):
    path = write(tmp_path, "time v(ref)\n0 0\n2e-9 1\n1e-9 0\n")
    with pytest.raises(WaveformError, match="not increasing"):
        read_table(path, ["v(ref)"])


def test_read_table_nan(tmp_path):
    path = write(tmp_path, "time v(ref)\n0 0\n1e-9 nan\n")
    with pytest.raises(WaveformError, match="not finite"):
        read_table(path, ["v(ref)"])


def test_crossings_of_a_sine():
    # 100 MHz sine about 0.9 V: rising crossings at 0, 10, 20 ns, falling at 5, 15 ns
    time = np.linspace(0, 25e-9, 25001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e8 * time)
    rising = crossings(time, value, 0.9)
    falling = crossings(time, value, 0.9, rising=False)
    assert np.allclose(rising, [10e-9, 20e-9], atol=2e-12)
    assert np.allclose(falling, [5e-9, 15e-9], atol=2e-12)


def test_crossings_interpolate_between_samples():
    # one sample below and one above: the edge is where the straight line crosses
    edges = crossings([0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.3, 1.5, 1.8], 0.9)
    assert edges == pytest.approx([1.5e-9])


def test_crossings_hysteresis_ignores_ringing():
    time = np.arange(8) * 1e-9
    value = np.array([0, 1.0, 0.85, 0.95, 1.8, 1.8, 0, 1.8])
    assert len(crossings(time, value, 0.9)) == 3
    assert len(crossings(time, value, 0.9, hysteresis=0.2)) == 2


def test_crossings_need_matching_lengths():
    with pytest.raises(WaveformError):
        crossings([0, 1], [0, 1, 2], 0.5)


def test_window_mean():
    time = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = np.array([0, 1, 2, 3, 4.0])
    assert window_mean(time, value, 1e-9, 3e-9) == pytest.approx(2.0)
    assert window_mean(time, value, 0.5e-9, 1.5e-9) == pytest.approx(1.0)
    assert window_mean(time, np.full(5, -3e-3), 0, 4e-9) == pytest.approx(-3e-3)


def test_window_mean_outside_run():
    with pytest.raises(WaveformError, match="not inside"):
        window_mean([0, 1e-9], [1, 1], 0, 2e-9)
