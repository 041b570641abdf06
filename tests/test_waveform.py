import numpy as np
import pytest

from rcc.waveform import WaveformError, crossings, edge_shape, read_table, window_mean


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


def ramp_train(rise, fall, period=20e-9, edges=4, high=1.8, dt=1e-12):
    """Linear rising edges of 0-100% time rise, centred on k*period, and falling ones of fall at k*period + period/2."""
    time = np.arange(0, edges * period, dt)
    phase = np.mod(time + period / 4, period) - period / 4
    up = np.clip(0.5 + phase / rise, 0, 1)
    down = np.clip(0.5 - (phase - period / 2) / fall, 0, 1)
    return time, high * np.where(phase < period / 4, up, down)


def test_edge_shape_of_a_ramp():
    time, value = ramp_train(200e-12, 100e-12)
    offsets, levels = edge_shape(time, value, 0.0, 1.8, start=5e-9)
    assert np.interp(0.0, offsets, levels) == pytest.approx(0.9, abs=0.01)
    # 10 to 90% of a 200 ps linear ramp takes 160 ps; a factor of 2 or the falling edge's 80 ps would miss
    rise = np.interp(1.62, levels, offsets) - np.interp(0.18, levels, offsets)
    assert rise == pytest.approx(160e-12, rel=0.03)
    offsets, levels = edge_shape(time, value, 0.0, 1.8, rising=False, start=5e-9)
    fall = np.interp(-0.18, -levels, offsets) - np.interp(-1.62, -levels, offsets)
    assert fall == pytest.approx(80e-12, rel=0.03)
    assert levels[0] == pytest.approx(1.8) and levels[-1] == pytest.approx(0.0)


def test_edge_shape_needs_the_whole_edge_and_two_edges():
    time, value = ramp_train(800e-12, 100e-12)
    with pytest.raises(WaveformError, match="rail to rail"):
        edge_shape(time, value, 0.0, 1.8)
    time, value = ramp_train(200e-12, 100e-12, edges=1)
    with pytest.raises(WaveformError, match="not at least two"):
        edge_shape(time, value, 0.0, 1.8)
    with pytest.raises(WaveformError, match="no swing"):
        edge_shape(time, value, 1.8, 1.8)
