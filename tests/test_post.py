import re

import pytest

from ozgf import post
from ozgf.rawfile import MeasurementError, load


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_thd_from_ngspice(ngspice_raw, capsys):
    raw = ngspice_raw("harmonics.sp", "harmonics.raw")
    assert post.main(["thd", str(raw), "v(c)", "--frequency", "1097", "--periods", "10"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["thd_pct"] == pytest.approx(5.0, abs=0.05)
    assert printed["harmonic2_pct"] == pytest.approx(3.0, abs=0.05)
    assert printed["harmonic3_pct"] == pytest.approx(4.0, abs=0.05)


def test_noise_from_ngspice(ngspice_raw, capsys):
    raw = ngspice_raw("resistor_noise.sp", "noise.raw")
    assert post.main(["noise", str(raw)]) == 0
    printed = figures(capsys.readouterr().out)
    boltzmann, kelvin = 1.380649e-23, 300.15
    expected = (4 * boltzmann * kelvin / 1e6 * 9900) ** 0.5 * 1e12
    assert printed["in_rms_pa"] == pytest.approx(expected, rel=0.01)
    assert printed["peak_transimpedance_dbohm"] == pytest.approx(120.0, abs=0.05)


def test_truncated_raw_fails(ngspice_raw, tmp_path, capsys):
    raw = ngspice_raw("harmonics.sp", "harmonics.raw")
    cut = tmp_path / "cut.raw"
    data = raw.read_bytes()
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasurementError):
        load(cut, ["time", "v(c)"])
    assert post.main(["thd", str(cut), "v(c)", "--frequency", "1097", "--periods", "10"]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nPlotname: y\n\x00\x17garbage" * 20)
    with pytest.raises(MeasurementError):
        load(bad, ["time"])


def test_missing_vector_fails(ngspice_raw):
    raw = ngspice_raw("harmonics.sp", "harmonics.raw")
    with pytest.raises(MeasurementError, match="no vector"):
        load(raw, ["time", "v(missing)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such raw file"):
        load(tmp_path / "absent.raw", ["time"])


def test_gain_from_ngspice(ngspice_raw, capsys):
    raw = ngspice_raw("harmonics.sp", "harmonics.raw")
    assert post.main(["gain", str(raw), "v(c)", "--input", "0.1",
                      "--frequency", "1097", "--periods", "10"]) == 0
    assert figures(capsys.readouterr().out)["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_compression_from_one_run_with_a_step(ngspice_raw, capsys):
    raw = ngspice_raw("tone_step.sp", "tone_step.raw")
    step = 20 / 1097
    assert post.main(["compression", str(raw), str(raw), "v(a)", "--low", "10e-9", "--high", "1e-6",
                      "--frequency", "1097", "--periods", "10", "--low-stop", str(step)]) == 0
    printed = figures(capsys.readouterr().out)
    # 1 ohm: 10 mV and 100 mV; a 40 dB input change over a 20 dB output change
    assert printed["out_low_na"] == pytest.approx(1e7, rel=1e-3)
    assert printed["out_high_na"] == pytest.approx(1e8, rel=1e-3)
    assert printed["ratio"] == pytest.approx(2.0, rel=1e-3)


def test_compression_without_the_stop_reads_the_high_tone_twice(ngspice_raw, capsys):
    raw = ngspice_raw("tone_step.sp", "tone_step.raw")
    assert post.main(["compression", str(raw), str(raw), "v(a)", "--low", "10e-9", "--high", "1e-6",
                      "--frequency", "1097", "--periods", "10"]) == 1
    assert "did not grow" in capsys.readouterr().err
