"""Writes doc/datasheet_tables.rst from the folders of one sign-off run of signoff/cadbiquad.toml and,
where given, of signoff/cadbiquad_schematic.toml from the same commit.

    python3 doc/tables.py build/signoff/cadbiquad COMMIT [build/signoff/cadbiquad_schematic] > doc/datasheet_tables.rst
"""

import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.results import ResultsError, applied_codes, corner_points, load_config, point_figures, read_points  # noqa: E402

SPECIFICATION = ROOT / "signoff" / "cadbiquad.limits.toml"
CONFIGURATION = ROOT / "signoff" / "cadbiquad.toml"
OWN_ROWS = ROOT / "signoff" / "common" / "filter.toml"
CODES = range(8)
SEARCH = re.compile(r"^search code (\d) centre (\S+)$", re.M)
MODEL = re.compile(r"^\s*fc_model_code(\d)_mhz\s*=\s*(\S+)", re.M)


def fail(message):
    raise SystemExit(f"tables: error: {message}")


# the specification's rows, then the project's own
def specification():
    with open(SPECIFICATION, "rb") as stream:
        table = tomllib.load(stream)
    with open(OWN_ROWS, "rb") as stream:
        own = tomllib.load(stream)
    return [corner["name"] for corner in table["corner"]], table["spec"] + own.get("spec", [])


def read_values(path):
    try:
        return read_points(path)
    except ResultsError as error:
        fail(str(error))


def limit(row):
    bars = []
    if "min" in row:
        bars.append(f">= {row['min']:g}")
    if "max" in row:
        bars.append(f"<= {row['max']:g}")
    return " and ".join(bars) + f" {row.get('unit', '')}".rstrip()


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    return min(values) if "min" in row else max(values)


def grid(header, body):
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return text + [rule, ""]


def results(corners, rows, values):
    header = ["row", "limit"] + corners + ["status"]
    body = []
    for row in rows:
        if row.get("samples"):
            continue
        found = values.get(row["name"], [])
        cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), limit(row)]
        chosen = []
        for corner in corners:
            here = [value for where, value in found if where.split()[0] == corner and "sample" not in where]
            if here:
                chosen.append(worst(row, here))
                cells.append(f"{chosen[-1]:.{3 if row.get('unit') in ('MHz', 'mW', 'uA peak') else 2}f}")
            else:
                cells.append("")
        if not chosen:
            cells.append("no figure")
        else:
            cells.append("met" if all(met(row, value) for value in chosen) else "missed")
        body.append(cells)
    return grid(header, body)


def mismatch(rows, values):
    lines = []
    for row in rows:
        if not row.get("samples"):
            continue
        samples = values.get(row["name"], [])
        if not samples:
            fail(f"no samples of {row['name']}")
        where, least = min(samples, key=lambda sample: sample[1])
        below = sum(1 for _, value in samples if not met(row, value))
        median = statistics.median(value for _, value in samples)
        lines.append(
            f"{row['name']}: {len(samples)} samples at {where.split(' sample')[0]}, worst {least:.2f} {row.get('unit', '')} "
            f"({where.split(' ')[-2]} {where.split(' ')[-1]}), median {median:.2f}, {below} outside {limit(row)}."
        )
    return lines + [""]


def trim(corners, run):
    header = ["code"] + [f"{corner} (MHz)" for corner in corners]
    centres = {}
    chosen = {}
    for corner in corners:
        log = run / "spec" / "response" / corner / "run.log"
        try:
            text = log.read_text()
        except OSError:
            fail(f"{log}: missing")
        found = {int(code): float(centre) for code, centre in SEARCH.findall(text)}
        if sorted(found) != list(CODES):
            fail(f"{log}: the search does not give all eight codes")
        centres[corner] = found
        chosen[corner] = min(CODES, key=lambda code: abs(found[code] - 3e6))
    body = []
    for code in CODES:
        body.append([str(code)] + [
            f"{centres[corner][code] / 1e6:.3f}" + (" *" if chosen[corner] == code else "") for corner in corners
        ])
    return grid(header, body)


# figures that no row judges, each with its bench, at every corner
FIGURES = [
    ("startup", "startup_offset_mv", "largest departure from the operating point 20 us after the supply ramp (mV)", ".3g"),
    ("linearity", "gain_change_db_5ua", "change of the output per uA of input from 0.5 to 5 uA at 1.7 V (dB)", ".2f"),
]


def figures(corners, run):
    body = []
    for bench, name, description, style in FIGURES:
        cells = [description]
        for corner in corners:
            try:
                found = point_figures(corner_points(run / "spec" / bench, corner), f"{bench} at {corner}").get(name)
            except ResultsError as error:
                fail(str(error))
            if not found or len(found) != 1:
                fail(f"{bench} at {corner}: {name} printed {len(found or [])} times, expected once")
            cells.append(f"{found[0]:{style}}")
        body.append(cells)
    return grid(["figure"] + corners, body)


def codes(corners, run):
    try:
        benches = load_config(CONFIGURATION, ROOT).benches
        applied = applied_codes(run, benches, corners)
    except ResultsError as error:
        fail(str(error))
    body = [[bench] + [str(found.get(corner, "")) for corner in corners] for bench, found in applied.items() if found]
    return grid(["bench"] + corners, body)


def model(run):
    log = run / "spec" / "model" / "tt" / "command.log"
    if not log.is_file():
        return []
    found = {int(code): float(centre) for code, centre in MODEL.findall(log.read_text())}
    if sorted(found) != list(CODES):
        fail(f"{log}: the model bench does not give all eight codes")
    return grid(["code", "model at tt (MHz)"], [[str(code), f"{found[code]:.3f}"] for code in CODES])


def main(arguments):
    if len(arguments) not in (2, 3):
        fail("usage: python3 doc/tables.py RUN COMMIT [SCHEMATIC_RUN]")
    run, commit = Path(arguments[0]), arguments[1]
    corners, rows = specification()
    values = read_values(run / "spec" / "values.csv")
    text = [f".. generated by doc/tables.py from the sign-off run of commit {commit}; do not edit", ""]
    text += ["Rows at each corner", "~~~~~~~~~~~~~~~~~~~", ""]
    text += results(corners, rows, values)
    text += mismatch(rows, values)
    if len(arguments) == 3:
        schematic = read_values(Path(arguments[2]) / "spec" / "values.csv")
        text += ["Rows on the schematic", "~~~~~~~~~~~~~~~~~~~~~", ""]
        text += ["The same rows with integrator_core simulated from its schematic.", ""]
        text += results(corners, rows, schematic)
        text += mismatch(rows, schematic)
    text += ["Trim codes", "~~~~~~~~~~", ""]
    text += ["Centre frequency of each code (midpoint of the outer -3 dB edges of out_i); * marks the code that the search applies.", ""]
    text += trim(corners, run)
    text += ["The code that each bench applied after its own search, the linearity bench at 1.7 V.", ""]
    text += codes(corners, run)
    text += ["Figures with no row", "~~~~~~~~~~~~~~~~~~~", ""]
    text += figures(corners, run)
    extra = model(run)
    if extra:
        text += ["Model centres", "~~~~~~~~~~~~~", ""] + extra
    print("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1:])
