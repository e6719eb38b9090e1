import math

import pytest

from benches.ca_sigma import main, spread
from measure.spicedata import MeasureError


def write_samples(folder, gains, extra=None, lags=None):
    lags = lags or [2.0 + 0.1 * index for index in range(len(gains))]
    for index, (gain, lag) in enumerate(zip(gains, lags), start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        lines = [
            "stability: ca2_i |T| = 1 at 66.089 MHz, phase -93.6 deg",
            f"ca2_i_zx_ohm = {1200 + 100 * index}",
            "ca2_i_loop_gain = 10.6",
            f"ca2_i_n2q_gain = {gain}",
            "ca2_i_n2q_phase_deg = -2.2",
            f"ca2_i_n2q_lag_deg = {lag}",
            f"ca2_i_n2q_net_lag_deg = {lag - 3}",
            "ca2_i_n2q_lag_change_deg = 0.1",
        ]
        if extra and index == len(gains):
            lines.append(extra)
        (run / "command.log").write_text("\n".join(lines) + "\n")


def test_spread_of_gains_and_impedance(tmp_path):
    write_samples(tmp_path, [5.7, 6.3, 6.0])
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss_cold_sample_1").mkdir()
    figures = dict(spread(tmp_path, "tt"))
    assert list(figures) == ["samples", "ca2_i_zx_ohm_sigma_pct", "ca2_i_n2q_gain_sigma_pct", "ca2_i_n2q_lag_sigma_deg"]
    assert figures["samples"] == 3
    assert figures["ca2_i_n2q_gain_sigma_pct"] == pytest.approx(5.0)
    assert figures["ca2_i_zx_ohm_sigma_pct"] == pytest.approx(100 * 100 / 1400)
    assert figures["ca2_i_n2q_lag_sigma_deg"] == pytest.approx(0.1)


@pytest.mark.parametrize("lags", [[-0.2, 0.2, 0.0, 0.0], [0.0, 0.0, 0.2, -0.2]])
def test_lag_spread_in_degrees_about_zero(tmp_path, lags):
    # a mean lag near zero leaves a percentage undefined, so the lag spreads in degrees
    write_samples(tmp_path, [6.0, 6.1, 6.2, 6.3], lags=lags)
    figures = dict(spread(tmp_path, "tt"))
    assert figures["ca2_i_n2q_lag_sigma_deg"] == pytest.approx(math.sqrt(0.08 / 3))


def test_samples_without_lags_fail(tmp_path):
    write_samples(tmp_path, [6.0, 6.1])
    for path in tmp_path.glob("tt_sample_*/command.log"):
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "_lag_deg" not in line))
    with pytest.raises(MeasureError, match="no copy lag"):
        spread(tmp_path, "tt")


def test_command_line(tmp_path, capsys):
    write_samples(tmp_path, [6.0] * 9 + [6.6, 5.4])
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "samples = 11\n" in out
    assert f"ca2_i_n2q_gain_sigma_pct = {100 * math.sqrt(0.72 / 10) / 6:.4f}" in out


@pytest.mark.parametrize("gains, extra, message", [
    ([6.0], None, "1 samples"),
    ([], None, "0 samples"),
    ([6.0, 6.1], "ca2_i_n2i_gain = 1.0", "figures differ"),
    ([6.0, 6.1], "ca2_i_n2q_gain = 6.2", "printed twice"),
])
def test_unusable_samples_fail(tmp_path, gains, extra, message):
    write_samples(tmp_path, gains, extra)
    with pytest.raises(MeasureError, match=message):
        spread(tmp_path, "tt")


def test_failed_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, [6.0, 6.1, 6.2])
    (tmp_path / "tt_sample_2" / "command.log").write_text("ca: error: ngspice exited with 1\n")
    assert main([str(tmp_path)]) == 1
    assert "tt_sample_2/command.log: no figures" in capsys.readouterr().err
