import re
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

from results import ResultsError, applied_codes, code_table, load_config, main, read_outcome, tables  # noqa: E402

RESULTS = CASES / "results"


@pytest.fixture
def config():
    return load_config(RESULTS / "config.toml", RESULTS)


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(RESULTS / "runs", folder)
    return folder


def outcome(runs, config, bench, corner="tt"):
    return read_outcome(runs, bench, corner, config.rows)


def test_config_with_include(config):
    assert config.benches == ["response", "power", "headroom", "linearity"]
    assert config.corners == ["ss_rc_low", "tt", "ss_cold"]
    assert config.own_corners == ["ss_rc_low"]

    # the mismatch row is left out, and so is the noise row, whose bench is absent
    rows = {row.name: row for row in config.rows}
    assert list(rows) == ["image_rejection", "image_rejection_typical", "centre_frequency", "power", "linearity"]
    assert rows["centre_frequency"].limit == "at least 2.79, at most 3.21"
    assert rows["power"].limit == "at most 0.8"
    assert rows["image_rejection_typical"].stretch and not rows["image_rejection"].stretch


def test_met_rows_and_figures(runs, config):
    result = outcome(runs, config, "response")
    assert result.ran, result.reasons
    assert result.rows["image_rejection"].value == 43.1831
    assert result.rows["centre_frequency"].value == 2.9441
    assert result.rows["image_rejection"].status == "met on the schematic"

    # irr_db and fc_mhz are judged, so only the others are listed
    assert result.figures == {
        "peak": (2230.4, 2968.217),
        "flo": (1.858e6, 3.424072e6),
        "code": (3, 3),
        "bandwidth_mhz": (0.8623, 0.8623),
    }


def test_figure_span_in_both_orders(runs, config):
    log = runs / "response.tt" / "spec" / "response" / "tt" / "run.log"
    lines = log.read_text().splitlines()
    first = [index for index, line in enumerate(lines) if line.startswith("peak")]
    lines[first[0]], lines[first[1]] = lines[first[1]], lines[first[0]]
    log.write_text("\n".join(lines) + "\n")
    assert outcome(runs, config, "response").figures["peak"] == (2230.4, 2968.217)


def test_missed_row_ran(runs, config):
    result = outcome(runs, config, "power")
    assert result.ran, result.reasons
    assert result.rows["power"].value == 0.9
    assert result.rows["power"].status == "missed on the schematic"
    assert result.figures == {"code": (3, 3), "idle": (9e-4, 9e-4)}


def test_missed_stretch_row_leaves_exit_zero(runs, config):
    log = runs / "response.tt.log"
    log.write_text(log.read_text().replace("met on the schematic: 43.1831 dB (at least 40)",
                                           "missed on the schematic: 43.1831 dB (at least 40)"))
    assert outcome(runs, config, "response").ran


def test_row_with_conditions(runs, config):
    result = outcome(runs, config, "linearity")
    assert result.ran, result.reasons
    assert result.rows["linearity"].value == 0.603
    assert result.figures == {"code": (3, 3), "thd_pct_at_5ua": (2.7084, 2.7084)}


@pytest.mark.parametrize("old, new", [
    ("at tt vdd=1.7\n", "at ss_cold vdd=1.7\n"),
    ("linearity tt vdd=1.7:", "linearity ss_cold vdd=1.7:"),
    ("linearity tt vdd=1.7:", "linearity tt vdd=1.7 ngspice failed"),
])
def test_conditions_garbled(runs, config, old, new):
    log = runs / "linearity.tt.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    assert not outcome(runs, config, "linearity").ran


def test_bench_with_no_row(runs, config):
    result = outcome(runs, config, "headroom")
    assert result.ran, result.reasons
    assert result.rows == {}
    assert result.figures["vcm_offset_mv"] == (0.304052, 0.304052)


@pytest.mark.parametrize("bench, words", [
    ("response", "ngspice had not finished after 10 minutes"),
    ("power", "unknown subckt"),
    ("headroom", "no line 'name = number' was printed"),
])
def test_bench_that_did_not_run(runs, config, bench, words):
    result = outcome(runs, config, bench, "ss_rc_low")
    assert not result.ran
    assert words in "; ".join(result.reasons)


def test_exit_one_with_every_row_met(runs, config):
    (runs / "response.tt.status").write_text("1\n")
    result = outcome(runs, config, "response")
    assert not result.ran
    assert "exit 1 with no missed row" in result.reasons[0]


def test_exit_zero_with_a_missed_row(runs, config):
    (runs / "power.tt.status").write_text("0\n")
    assert "exit 0 with a missed row" in outcome(runs, config, "power").reasons[0]


def test_signoff_error(runs, config):
    (runs / "power.tt.status").write_text("2\n")
    (runs / "power.tt.log").write_text("SIGNOFF ERROR: there is no bench power\n")
    assert outcome(runs, config, "power").reasons == ["signoff sim exit 2: SIGNOFF ERROR: there is no bench power"]


@pytest.mark.parametrize("name", ["power.tt.status", "power.tt.log", "power.tt/spec/values.csv",
                                  "power.tt/spec/power/tt/run.log"])
def test_missing_file(runs, config, name):
    (runs / name).unlink()
    assert not outcome(runs, config, "power").ran


@pytest.mark.parametrize("old, new", [
    ("row power, missed on the schematic", "row power, missd on the schematic"),
    ("0.9 mW (at most 0.8) at tt", "0.9 mW at most 0.8 at tt"),
    ("(at most 0.8)", "(at most 0.6)"),
    ("at tt\n", "at ss_cold\n"),
    ("row power,", "row power_typical,"),
    ("Not a sign-off.", "Traceback"),
    ("power tt: code=3, idle=0.0009, power_mw=0.9", "power tt: code=3 idle"),
])
def test_garbled_log(runs, config, old, new):
    log = runs / "power.tt.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    assert not outcome(runs, config, "power").ran


def test_row_not_printed(runs, config):
    log = runs / "response.tt.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "centre_frequency" not in line))
    assert "row centre_frequency was not printed" in outcome(runs, config, "response").reasons


@pytest.mark.parametrize("old, new", [
    ("power,tt,0.9,", "power,tt,1.8,"),
    ("power,tt,0.9,", "power,tt,0.45,"),
    ("row,where,value", "row,corner,value"),
    ("power,tt,0.9,mW,schematic", "power,tt,0.9,mW,schematic\nnoise,tt,4,nA rms,schematic"),
    ("power,tt,0.9,", "power,tt,high,"),
])
def test_values_disagree(runs, config, old, new):
    values = runs / "power.tt" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    assert not outcome(runs, config, "power").ran


def test_table(runs, config):
    corners = ["tt", "ss_rc_low"]
    outcomes = {(bench, corner): read_outcome(runs, bench, corner, config.rows)
                for bench in config.benches for corner in corners}
    text, complete = tables(config, corners, outcomes)
    assert not complete
    lines = text.splitlines()
    assert "| image_rejection " in lines[2] and "| at least 35 dB " in lines[2]
    assert "43.18 dB, met on the schematic" in lines[2] and lines[2].rstrip().endswith("did not run |")
    assert any(line.startswith("| power ") and "0.9 mW, missed on the schematic" in line for line in lines)
    assert any(line.startswith("| headroom.vcm_offset_mv ") and "0.30405" in line for line in lines)
    assert any(line.startswith("| response.peak ") and "2230.4..2968.2" in line for line in lines)
    assert sum(line.count("|") == 4 and line.split("|")[2].strip() == "ss_rc_low" for line in lines) == 4


def test_main_exit_status(runs, capsys, monkeypatch):
    monkeypatch.chdir(RESULTS)
    assert main(["table", "config.toml", str(runs), "tt"]) == 0
    assert "missed on the schematic" in capsys.readouterr().out
    assert main(["table", "config.toml", str(runs), "tt", "ss_rc_low"]) == 1
    assert main(["table", "config.toml", str(runs), "ff_hot"]) == 2
    assert main(["corners", "config.toml"]) == 0
    assert capsys.readouterr().out.split()[-1] == "ss_rc_low"


def test_unreadable_config(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[[bench]\nname = 'response'\n")
    with pytest.raises(ResultsError):
        load_config(broken, tmp_path)
    with pytest.raises(ResultsError):
        load_config(tmp_path / "absent.toml", tmp_path)
    assert main(["benches", str(broken)]) == 2


def write_codes(run, codes):
    for (bench, point), text in codes.items():
        folder = run / "spec" / bench / point
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ("command.log" if bench == "stability" else "run.log")).write_text(text)


CODES = {
    ("response", "tt"): "peak = 1\ncode = 3\n",
    ("response", "ss_cold"): "code = 1\n",
    ("linearity", "tt_vdd_1.7"): "code = 3\n",
    ("linearity", "ss_cold_vdd_1.7"): "code = 1\n",
    ("linearity", "tt_vdd_1.7_sample_4"): "code = 5\n",
    ("stability", "tt"): "code = 3\n",
    ("stability", "ss_cold"): "code = 1\n",
    ("ca", "tt"): "ca1_i_zx_ohm = 1100\n",
    ("ca", "ss_cold"): "ca1_i_zx_ohm = 1400\n",
}
BENCHES = ["response", "linearity", "stability", "ca"]
CORNERS = ["tt", "ss_cold"]


def test_codes_agree(tmp_path):
    write_codes(tmp_path, CODES)
    codes = applied_codes(tmp_path, BENCHES, CORNERS)
    assert codes == {
        "response": {"tt": 3, "ss_cold": 1},
        "linearity": {"tt": 3, "ss_cold": 1},
        "stability": {"tt": 3, "ss_cold": 1},
        "ca": None,
    }
    text, differ = code_table(codes, CORNERS)
    assert differ == []
    assert "| ca        | no search | no search |" in text


def test_codes_differ_in_both_orders(tmp_path):
    for changed, other in ((("stability", "ss_cold"), "code = 0\n"), (("response", "ss_cold"), "code = 0\n")):
        run = tmp_path / changed[0]
        write_codes(run, CODES | {changed: other})
        _, differ = code_table(applied_codes(run, BENCHES, CORNERS), CORNERS)
        if changed[0] == "stability":
            assert differ == ["stability at ss_cold: code 0, response 1"]
        else:
            assert differ == ["linearity at ss_cold: code 1, response 0", "stability at ss_cold: code 1, response 0"]


def test_codes_command(tmp_path, capsys):
    write_codes(tmp_path, CODES | {("stability", "tt"): "code = 2\n"})
    config = tmp_path / "config.toml"
    config.write_text("".join(f'[[bench]]\nname = "{bench}"\n' for bench in BENCHES)
                      + "".join(f'[[corner]]\nname = "{corner}"\n' for corner in CORNERS))
    assert main(["codes", str(config), str(tmp_path)]) == 1
    assert "differs: stability at tt: code 2, response 3" in capsys.readouterr().out


@pytest.mark.parametrize("changed, text, message", [
    (("stability", "ss_cold"), "pm_deg = 70\n", "stability at ss_cold: no code printed"),
    (("linearity", "tt_vdd_1.7"), "code = 3\ncode = 4\n", "linearity at tt: codes [3, 4] printed"),
    (("response", "tt"), "code = 9\n", "response at tt: code [9.0] is not a trim code"),
    (("response", "tt"), "code = 2.5\n", "response at tt: code [2.5] is not a trim code"),
])
def test_codes_garbled(tmp_path, changed, text, message):
    write_codes(tmp_path, CODES | {changed: text})
    with pytest.raises(ResultsError, match=re.escape(message)):
        applied_codes(tmp_path, BENCHES, CORNERS)


def test_codes_where_a_bench_did_not_run(tmp_path):
    write_codes(tmp_path, {key: text for key, text in CODES.items() if key != ("stability", "ss_cold")})
    codes = applied_codes(tmp_path, BENCHES + ["model"], CORNERS)
    assert codes["stability"] == {"tt": 3}
    assert "model" not in codes
    text, differ = code_table(codes, CORNERS)
    assert differ == []
    assert "| stability | 3         |           |" in text


def test_codes_missing_response(tmp_path):
    write_codes(tmp_path, {key: text for key, text in CODES.items() if key != ("response", "ss_cold")})
    with pytest.raises(ResultsError, match="no code of the response bench at ss_cold"):
        applied_codes(tmp_path, BENCHES, CORNERS)


def test_codes_run_folder_without_log(tmp_path):
    write_codes(tmp_path, CODES)
    (tmp_path / "spec" / "linearity" / "ss_cold_vdd_1.7" / "run.log").unlink()
    with pytest.raises(ResultsError, match="no run folder with"):
        applied_codes(tmp_path, BENCHES, CORNERS)
