import math

import numpy as np
import pytest

from measure.linearity import distortions, measure, read_sweep, run_distortion
from measure.spicedata import MeasureError

TONE = 3e6
PERIOD = 1 / TONE
LOAD = 2000.0


def tone(amplitude_ua, harmonics, periods=10.4, step=PERIOD / 200, quadrature=False, gain=1.0):
    time = np.arange(0, periods * PERIOD, step)
    phase = 2 * math.pi * TONE * time + 0.4 - (math.pi / 2 if quadrature else 0)
    signal = np.cos(phase)
    for order, size in harmonics.items():
        signal += size * np.cos(order * phase + 0.3 * order)

    # a large start-up transient that must stay out of the measured window
    signal += 0.5 * np.exp(-time / (0.3 * PERIOD)) * np.cos(2 * phase)
    return time, 0.9 + gain * LOAD * amplitude_ua * 1e-6 * signal


def split(thd):
    return {2: 0.6 * thd, 3: 0.8 * thd}


def write_run(spice, directory, index, amplitude, thd_i, thd_q, gain_i=1.0, gain_q=1.0, **options):
    time, out_i = tone(amplitude, split(thd_i), gain=gain_i, **options)
    _, out_q = tone(amplitude, split(thd_q), quadrature=True, gain=gain_q, **options)
    spice.transient(directory / f"lin_{index}.txt", time, out_i, out_q)


def unity(amplitude):
    return 1.0


def write_sweep(spice, directory, amplitudes, law_i, law_q, gain_i=unity, gain_q=unity):
    lines = [f"{index} {amplitude:g}" for index, amplitude in enumerate(amplitudes, start=1)]
    (directory / "amplitudes.txt").write_text("\n".join(lines) + "\n")
    for index, amplitude in enumerate(amplitudes, start=1):
        write_run(spice, directory, index, amplitude, law_i(amplitude), law_q(amplitude), gain_i(amplitude), gain_q(amplitude))


def square_law(amplitude):
    return 1e-3 * amplitude**2


def half_square_law(amplitude):
    return 0.5e-3 * amplitude**2


def small_square_law(amplitude):
    return 1e-4 * amplitude**2


def compressing(amplitude):
    return 1 - 0.04 * amplitude


def expanding(amplitude):
    return 1 + 0.04 * amplitude


def larger(amplitude):
    return 1.5


@pytest.mark.parametrize("law_i, law_q", [(square_law, half_square_law), (half_square_law, square_law)])
def test_one_percent_point_takes_the_worse_output(spice, tmp_path, law_i, law_q):
    write_sweep(spice, tmp_path, [0.5, 1.0, 2.0, 5.0, 10.0], law_i, law_q)
    result = dict(measure(tmp_path))
    assert list(result) == ["in_1pct_ua", "thd_pct_at_5ua", "gain_change_db_5ua"]
    assert result["in_1pct_ua"] == pytest.approx(math.sqrt(10), rel=1e-3)
    assert result["thd_pct_at_5ua"] == pytest.approx(2.5, rel=1e-3)
    assert result["gain_change_db_5ua"] == pytest.approx(0, abs=1e-3)


# gain 0.98 at 0.5 uA and 0.8 at 5 uA, or 1.02 and 1.2
@pytest.mark.parametrize("law, change", [(compressing, 20 * math.log10(0.8 / 0.98)), (expanding, 20 * math.log10(1.2 / 1.02))])
@pytest.mark.parametrize("smaller", ["out_i", "out_q"])
def test_gain_change_takes_the_smaller_output(spice, tmp_path, law, change, smaller):
    gains = {"gain_i": law, "gain_q": larger} if smaller == "out_i" else {"gain_i": larger, "gain_q": law}
    write_sweep(spice, tmp_path, [0.5, 1.0, 2.0, 5.0], small_square_law, small_square_law, **gains)
    result = dict(measure(tmp_path))
    assert result["gain_change_db_5ua"] == pytest.approx(change, abs=0.01)
    assert result["thd_pct_at_5ua"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("amplitudes, message", [
    ([0.2, 1.0, 2.0, 5.0], "no run at 0.5 uA"),
    ([0.5, 1.0, 2.0, 10.0], "no run at 5 uA"),
])
def test_sweep_without_a_gain_point_fails(spice, tmp_path, amplitudes, message):
    write_sweep(spice, tmp_path, amplitudes, small_square_law, small_square_law)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_flat_output_fails(spice, tmp_path):
    write_sweep(spice, tmp_path, [0.5, 1.0, 2.0, 5.0], small_square_law, small_square_law)
    time = np.arange(0, 10.4 * PERIOD, PERIOD / 200)
    spice.transient(tmp_path / "lin_1.txt", time, np.full(len(time), 0.9), np.full(len(time), 0.9))
    with pytest.raises(MeasureError, match="no 3 MHz component"):
        measure(tmp_path)



def test_sweep_gives_the_worse_output_at_each_amplitude(spice, tmp_path):
    write_sweep(spice, tmp_path, [1.0, 2.0, 5.0, 10.0], half_square_law, square_law)
    amplitudes, runs = read_sweep(tmp_path)
    thd = distortions(runs)
    assert amplitudes == [1.0, 2.0, 5.0, 10.0]
    assert thd == pytest.approx([1e-3, 4e-3, 25e-3, 0.1], rel=1e-3)


@pytest.mark.parametrize("damage, message", [("amplitudes", "amplitudes.txt: missing file"), ("run", "lin_3.txt: empty file")])
def test_damaged_sweep_fails(spice, tmp_path, damage, message):
    write_sweep(spice, tmp_path, [1.0, 2.0, 5.0], square_law, square_law)
    if damage == "amplitudes":
        (tmp_path / "amplitudes.txt").unlink()
    else:
        (tmp_path / "lin_3.txt").write_text("")
    with pytest.raises(MeasureError, match=message):
        read_sweep(tmp_path)

def test_known_distortion(spice, tmp_path):
    write_run(spice, tmp_path, 1, 5.0, 0.004, 0.001)
    assert run_distortion(tmp_path / "lin_1.txt") == pytest.approx(0.004, rel=1e-3)


def test_harmonics_two_to_nine_only(spice, tmp_path):
    time, out_i = tone(5.0, {9: 0.01, 10: 0.05}, step=PERIOD / 400)
    spice.transient(tmp_path / "lin_1.txt", time, out_i, out_i)
    assert run_distortion(tmp_path / "lin_1.txt") == pytest.approx(0.01, rel=3e-3)


def test_uneven_time_step(spice, tmp_path):
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2, 1.0, 4000) * PERIOD / 200
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time < 10.4 * PERIOD]
    phase = 2 * math.pi * TONE * time
    out_i = 0.9 + 0.01 * (np.cos(phase) + 0.005 * np.cos(2 * phase))
    spice.transient(tmp_path / "lin_1.txt", time, out_i, out_i)
    assert run_distortion(tmp_path / "lin_1.txt") == pytest.approx(0.005, rel=2e-2)


def test_stays_below_one_percent(spice, tmp_path, capsys):
    write_sweep(spice, tmp_path, [0.5, 1.0, 2.0, 5.0], small_square_law, small_square_law)
    result = dict(measure(tmp_path))
    assert result["in_1pct_ua"] == pytest.approx(5.0)
    assert "lower bound" in capsys.readouterr().err


def test_over_one_percent_at_the_smallest_amplitude_fails(spice, tmp_path):
    write_sweep(spice, tmp_path, [4.0, 8.0], square_law, half_square_law)
    with pytest.raises(MeasureError, match="already at the smallest amplitude"):
        measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "no amplitudes"),
    ("1 2\n2 1\n", "do not increase"),
    ("1 2\n3 4\n", "run 3, expected 2"),
    ("1 two\n", "not a run number"),
    ("1 2 3\n", "3 fields"),
    ("1 nan\n", "not a positive number"),
    ("1 -2\n", "not a positive number"),
])
def test_garbled_amplitudes_fail(tmp_path, text, message):
    (tmp_path / "amplitudes.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_header_line_is_accepted(spice, tmp_path):
    write_sweep(spice, tmp_path, [0.5, 1.0, 2.0, 5.0], square_law, square_law)
    text = (tmp_path / "amplitudes.txt").read_text()
    (tmp_path / "amplitudes.txt").write_text("n amplitude_ua\n" + text)
    assert dict(measure(tmp_path))["in_1pct_ua"] == pytest.approx(math.sqrt(10), rel=1e-3)


def test_missing_run_fails(spice, tmp_path):
    write_sweep(spice, tmp_path, [1.0, 2.0, 5.0], square_law, square_law)
    (tmp_path / "lin_2.txt").unlink()
    with pytest.raises(MeasureError, match="lin_2.txt: missing file"):
        measure(tmp_path)


@pytest.mark.parametrize("options, message", [
    ({"periods": 7.5}, "holds 3 periods"),
    ({"step": PERIOD / 90}, "too coarse"),
])
def test_unusable_run_fails(spice, tmp_path, options, message):
    write_run(spice, tmp_path, 1, 5.0, 0.001, 0.001, **options)
    with pytest.raises(MeasureError, match=message):
        run_distortion(tmp_path / "lin_1.txt")


@pytest.mark.parametrize("damage, message", [
    ("empty", "empty file"),
    ("text", "not a number"),
    ("nan", "NaN"),
    ("columns", "columns, expected 3"),
    ("swapped", "header names"),
])
def test_damaged_run_fails(spice, tmp_path, damage, message):
    write_run(spice, tmp_path, 1, 5.0, 0.001, 0.001)
    path = tmp_path / "lin_1.txt"
    lines = path.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "text":
        lines[500] = " simulation was interrupted"
    elif damage == "nan":
        lines[500] = " ".join(lines[500].split()[:2] + ["-nan"])
    elif damage == "columns":
        lines[500] = " ".join(lines[500].split()[:2])
    elif damage == "swapped":
        lines[0] = " time v(out_q) v(out_i)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        run_distortion(path)


def test_command_line(spice, tmp_path, module, parse):
    write_sweep(spice, tmp_path, [0.5, 1.0, 2.0, 5.0, 10.0], square_law, square_law, gain_i=compressing)
    result = module("linearity", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["in_1pct_ua"] == pytest.approx(math.sqrt(10), rel=1e-3)
    assert parse(result.stdout)["gain_change_db_5ua"] == pytest.approx(20 * math.log10(0.8 / 0.98), abs=0.01)

    (tmp_path / "lin_4.txt").write_text("")
    result = module("linearity", tmp_path)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "lin_4.txt: empty file" in result.stderr
