from pathlib import Path

import numpy as np
import pytest

from dhomark.rawfile import RawfileError, read_plot, read_plots, run_plot

CASES = Path(__file__).parent / "cases"
NOMINAL = dict(temperature=27, supply=1.8, tstop=10e-9)


def test_good_file_values():
    plot = read_plot(CASES / "good.raw", **NOMINAL)
    assert plot.name == "Transient Analysis"
    assert sorted(plot) == ["time", "v(out)", "v(tmon)", "v(vmon)"]

    # 1.8 V step through 1k and 1p, edge centred at 1.005 ns
    time, out = plot["time"], plot["v(out)"]
    assert time[-1] == pytest.approx(10e-9)
    assert np.interp(2.005e-9, time, out) == pytest.approx(1.8 * (1 - np.exp(-1)), rel=2e-3)
    assert np.interp(1.505e-9, time, out) == pytest.approx(1.8 * (1 - np.exp(-0.5)), rel=5e-3)
    assert np.all(plot["v(tmon)"] == pytest.approx(27))


def test_temperature_monitor_follows_temp():
    plot = read_plot(CASES / "hot.raw", temperature=70, supply=1.8, tstop=10e-9)
    assert np.all(plot["v(tmon)"] == pytest.approx(70))


def test_wrong_temperature_fails():
    with pytest.raises(RawfileError, match="temperature 70"):
        read_plot(CASES / "hot.raw", **NOMINAL)
    with pytest.raises(RawfileError, match="temperature 27"):
        read_plot(CASES / "good.raw", temperature=27.02, supply=1.8, tstop=10e-9)


def test_wrong_supply_fails():
    with pytest.raises(RawfileError, match="supply 1.8"):
        read_plot(CASES / "good.raw", temperature=27, supply=1.62, tstop=10e-9)
    with pytest.raises(RawfileError, match="supply"):
        read_plot(CASES / "good.raw", temperature=27, supply=1.8015, tstop=10e-9)


def test_supply_checked_at_every_point():
    # a 5 mV dip over 0.4 ns leaves the mean within 1 mV
    plot = read_plot(CASES / "droop.raw", temperature=27, supply=None, tstop=10e-9)
    assert abs(plot["v(vmon)"].mean() - 1.8) < 1e-3
    with pytest.raises(RawfileError, match="supply 1.795"):
        read_plot(CASES / "droop.raw", **NOMINAL)


def test_missing_monitor_fails():
    with pytest.raises(RawfileError, match="no supply monitor v\\(vdd\\)"):
        read_plot(CASES / "good.raw", **NOMINAL, supply_vector="v(vdd)")


def test_ends_before_tstop_fails():
    with pytest.raises(RawfileError, match="before tstop"):
        read_plot(CASES / "good.raw", temperature=27, supply=1.8, tstop=20e-9)
    with pytest.raises(RawfileError, match="ends at 4.0213e-10"):
        read_plot(CASES / "early.raw", **NOMINAL)


def test_transient_needs_tstop():
    with pytest.raises(RawfileError, match="needs the tstop"):
        read_plot(CASES / "good.raw", temperature=27, supply=1.8)


def test_truncated_file_fails():
    with pytest.raises(RawfileError, match="is truncated: plot 1 needs 3808 data bytes, 2808 are left"):
        read_plot(CASES / "truncated.raw", **NOMINAL)


@pytest.mark.parametrize("cut", [1, 8, 2000, 3900])
def test_any_cut_fails(tmp_path, cut):
    data = (CASES / "good.raw").read_bytes()
    damaged = tmp_path / "cut.raw"
    damaged.write_bytes(data[:-cut])
    with pytest.raises(RawfileError):
        read_plot(damaged, **NOMINAL)


def test_trailing_bytes_fail(tmp_path):
    damaged = tmp_path / "long.raw"
    damaged.write_bytes((CASES / "good.raw").read_bytes() + b"\0" * 16)
    with pytest.raises(RawfileError):
        read_plot(damaged, **NOMINAL)


def test_garbled_header_fails():
    with pytest.raises(RawfileError, match="missing No. Points"):
        read_plot(CASES / "garbled.raw", **NOMINAL)


def test_variable_count_mismatch_fails(tmp_path):
    data = (CASES / "good.raw").read_bytes().replace(b"No. Variables: 4", b"No. Variables: 5", 1)
    damaged = tmp_path / "count.raw"
    damaged.write_bytes(data)
    with pytest.raises(RawfileError, match="lists 4 variables, says 5"):
        read_plot(damaged, **NOMINAL)


def test_missing_or_empty_file_fails():
    with pytest.raises(RawfileError, match="cannot read"):
        read_plot(CASES / "absent.raw", **NOMINAL)
    with pytest.raises(RawfileError, match="empty"):
        read_plot(CASES / "empty.raw", **NOMINAL)


def test_two_plots():
    first, second = read_plots(CASES / "twice.raw", temperature=27, supply=1.8, tstop=[4e-9, 6e-9])
    assert first["time"][-1] == pytest.approx(4e-9)
    assert second["time"][-1] == pytest.approx(6e-9)

    # R1 doubled between the runs
    assert np.interp(2.005e-9, first["time"], first["v(out)"]) == pytest.approx(1.8 * (1 - np.exp(-1)), rel=2e-3)
    assert np.interp(2.005e-9, second["time"], second["v(out)"]) == pytest.approx(1.8 * (1 - np.exp(-0.5)), rel=2e-3)


def test_two_plots_each_checked():
    with pytest.raises(RawfileError, match="plot 1 .* before tstop"):
        read_plots(CASES / "twice.raw", temperature=27, supply=1.8, tstop=6e-9)
    with pytest.raises(RawfileError, match="plot 2 .* before tstop"):
        read_plots(CASES / "twice.raw", temperature=27, supply=1.8, tstop=[4e-9, 7e-9])
    with pytest.raises(RawfileError, match="2 plots"):
        read_plot(CASES / "twice.raw", temperature=27, supply=1.8, tstop=[4e-9, 6e-9])


def test_small_offsets_pass():
    read_plot(CASES / "good.raw", temperature=27.008, supply=1.8008, tstop=10e-9)
    read_plot(CASES / "good.raw", temperature=26.992, supply=1.7992, tstop=10e-9)


def test_first_of_two_plots_truncated(tmp_path):
    data = (CASES / "twice.raw").read_bytes()
    second = data.index(b"Title:", 10)
    damaged = tmp_path / "first.raw"
    damaged.write_bytes(data[:second - 800] + data[second:])
    with pytest.raises(RawfileError):
        read_plots(damaged, temperature=27, supply=1.8, tstop=[4e-9, 6e-9])


def test_complex_plot():
    plot = read_plot(CASES / "ac.raw", temperature=None, supply=None)
    assert plot.name == "AC Analysis"

    # 1k and 1p: -3 dB at 159 MHz, -20 dB at 1.59 GHz
    frequency, gain = plot["frequency"].real, np.abs(plot["v(out)"])
    assert np.interp(1 / (2e-9 * np.pi), frequency, gain) == pytest.approx(2 ** -0.5, rel=0.02)
    assert np.interp(1 / (2e-10 * np.pi), frequency, gain) == pytest.approx(0.0995, rel=0.02)


def test_complex_plot_has_no_monitor_values():
    with pytest.raises(RawfileError, match="small-signal"):
        read_plot(CASES / "ac.raw", temperature=27, supply=None)
    with pytest.raises(RawfileError, match="no transient plot"):
        read_plot(CASES / "ac.raw", temperature=None, supply=None, tstop=1e-9)


def test_run_plot_reads_the_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    plot, supply, vector = run_plot("good.raw", 10e-9)
    assert supply == 1.8
    assert vector("v(out)") is plot["v(out)"]
    with pytest.raises(ValueError, match=r"good\.raw holds no vector v\(nothere\)"):
        vector("v(nothere)")
    _, _, vector = run_plot("good.raw", 10e-9, missing=SystemExit)
    with pytest.raises(SystemExit):
        vector("v(nothere)")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    with pytest.raises(RawfileError, match="temperature"):
        run_plot("good.raw", 10e-9)
