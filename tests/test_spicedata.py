import math

import numpy as np
import pytest

from measure.spicedata import MeasureError, format_figure, main, read_ac, read_noise, read_table, read_transient


def test_ngspice_ac_file(cases):
    frequency, out_i, out_q = read_ac(cases / "passive" / "gain.txt")
    omega = 2 * math.pi * frequency
    assert frequency[0] == 2.5e6 and frequency[-1] == 3.5e6 and len(frequency) == 11
    assert out_i == pytest.approx(1 / (1 / 1e3 + 1j * omega * 1e-12), rel=1e-6)
    assert out_q == pytest.approx(-1j / (1 / 2e3 + 1j * omega * 1e-12), rel=1e-6)


def test_ngspice_noise_and_transient_files(cases):
    frequency, density = read_noise(cases / "passive" / "noise_ip_i.txt")
    assert len(frequency) == len(density) == 11
    time, out_i, out_q = read_transient(cases / "passive" / "sep_tone.txt")
    assert time[0] == 0 and time[-1] == pytest.approx(16e-6) and len(time) == 1601
    assert np.mean(out_i) == pytest.approx(0.5e-6 * 1e3, rel=3e-2)
    assert np.mean(out_q) == pytest.approx(0.5e-6 * 2e3, rel=3e-2)


def test_separate_scale_columns_fail(tmp_path):
    # wrdata without wr_singlescale repeats the scale before every vector
    path = tmp_path / "sep.txt"
    path.write_text(" time v(out_i) time v(out_q)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasureError, match="4 columns, expected 3"):
        read_transient(path)


def test_wrong_scale_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" time v(out_i) v(out_q)\n 0 1 2\n 1 1 2\n")
    with pytest.raises(MeasureError, match="expected 'frequency'"):
        read_table(path, "frequency", 3)


def test_negative_noise_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1 1e-9\n 2 -1e-9\n")
    with pytest.raises(MeasureError, match="negative"):
        read_noise(path)


def test_figure_format():
    assert format_figure("code", 3) == "code = 3"
    assert format_figure("irr_db", 43.16748) == "irr_db = 43.1675"
    with pytest.raises(MeasureError, match="not a finite number"):
        format_figure("irr_db", math.inf)


def test_main_without_directory(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main("noise", lambda directory: [], []) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_with_a_file_for_a_directory(tmp_path, capsys):
    path = tmp_path / "file"
    path.write_text("")
    assert main("noise", lambda directory: [], [str(path)]) == 1
    assert "not a directory" in capsys.readouterr().err


def test_main_reads_signoff_dir(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main("noise", lambda directory: [("seen", float(directory == tmp_path))], []) == 0
    assert capsys.readouterr().out == "seen = 1.0000\n"
