import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(r"row (?P<name>\w[\w.+-]*), (?P<status>[^:]+): (?P<text>.*)")
CONDITIONS = r"(?: [\w.+-]+=[^\s;:]+)*"
MEASURED = re.compile(
    rf"(?P<value>{NUMBER})(?: (?P<unit>[^()]*?))? \((?P<limit>[^()]*)\) at (?P<corner>\S+){CONDITIONS}(?:; .*)?"
)
SUMMARY = re.compile(rf"\w+=(?:{NUMBER}(?:\.\.{NUMBER})?|none)(?:, \w+=(?:{NUMBER}(?:\.\.{NUMBER})?|none))*(?: and \d+ more)?")
STATUSES = {"met", "missed", "measured", "not measured"}
FIGURE_LINE = re.compile(rf"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>{NUMBER})(?:\s|$)")
FIGURE_LOGS = ["run.log", "post.log", "command.log"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    stretch: bool
    limit: str


@dataclass
class Config:
    name: str
    benches: list
    corners: list
    own_corners: list
    rows: list


@dataclass
class RowResult:
    status: str
    value: float = math.nan


@dataclass
class Outcome:
    reasons: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    @property
    def ran(self):
        return not self.reasons


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from error


def load_config(path, root):
    path = Path(path)
    top = read_toml(path)
    parts = [top]
    includes = top.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        parts.append(read_toml(Path(root) / included))

    benches = [entry["name"] for part in parts for entry in part.get("bench", [])]
    corners = [entry["name"] for part in parts for entry in part.get("corner", [])]
    rows = []
    for part in parts:
        for entry in part.get("spec", []):
            bench, dot, figure = entry.get("figure", "").partition(".")
            if not dot:
                raise ResultsError(f"{path}: row {entry.get('name')} has no figure BENCH.NAME")
            # signoff sim --samples 0 leaves the mismatch rows out
            if bench in benches and not entry.get("samples"):
                rows.append(Row(entry["name"], bench, figure.lower(), entry.get("unit", ""), bool(entry.get("stretch")), limit_text(entry)))
    if not benches:
        raise ResultsError(f"{path}: no [[bench]]")
    return Config(top.get("name", path.stem), benches, corners, [entry["name"] for entry in top.get("corner", [])], rows)


# worded as signoff sim prints it
def limit_text(entry):
    bars = [f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in entry]
    return ", ".join(bars) or "no limit"


def read_status(path):
    try:
        return int(path.read_text().strip())
    except (OSError, ValueError):
        return None


# each row's points, as (where, value)
def read_points(path):
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except OSError:
        raise ResultsError(f"{path}: missing")
    if not table or table[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    points = {}
    for line in table[1:]:
        if len(line) != len(VALUES_HEADER):
            raise ResultsError(f"{path}: line {line} has {len(line)} fields")
        try:
            points.setdefault(line[0], []).append((line[1], float(line[2])))
        except ValueError:
            raise ResultsError(f"{path}: {line[2]!r} is not a number")
    return points


def read_values(path):
    return {row: [value for _, value in points] for row, points in read_points(path).items()}


# one run folder for each point, the corner with the conditions of a row's at = {...}
def read_figures(folder):
    points = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    figures = point_figures(points, folder)
    return {name: (min(values), max(values)) for name, values in figures.items()}


def point_figures(points, description):
    logs = [point / name for point in points for name in FIGURE_LOGS if (point / name).is_file()]
    if not logs:
        raise ResultsError(f"{description}: no run folder with {', '.join(FIGURE_LOGS)}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match["name"].lower(), []).append(float(match["value"]))
    return figures


# the run folders of one corner, its conditions too, without mismatch samples
def corner_points(folder, corner):
    points = [path for path in folder.glob(f"{corner}*") if path.is_dir()] if folder.is_dir() else []
    return sorted(path for path in points if (path.name == corner or path.name.startswith(corner + "_")) and "sample" not in path.name)


def applied_codes(run, benches, corners):
    """The trim code that each bench applied at each corner where it ran, None for a bench with no trim search."""
    codes = {}
    for bench in benches:
        folder = run / "spec" / bench
        found = {}
        for corner in corners:
            points = corner_points(folder, corner)
            if not points:
                continue
            values = point_figures(points, f"{folder} at {corner}").get("code", [])
            if any(value not in range(8) for value in values):
                raise ResultsError(f"{bench} at {corner}: code {values} is not a trim code 0 to 7")
            found[corner] = sorted(set(int(value) for value in values))
        if not found:
            continue
        if not any(found.values()):
            codes[bench] = None
            continue
        for corner, values in found.items():
            if len(values) != 1:
                raise ResultsError(f"{bench} at {corner}: {'no code' if not values else f'codes {values}'} printed")
        codes[bench] = {corner: values[0] for corner, values in found.items()}
    missing = [corner for corner in corners if corner not in (codes.get("response") or {})]
    if missing:
        raise ResultsError(f"{run}: no code of the response bench at {', '.join(missing)}")
    return codes


def code_table(codes, corners):
    """The table of codes, blank where a bench did not run, and the benches whose code differs from the response bench's."""
    lines, differ = [], []
    for bench, found in codes.items():
        if found is None:
            lines.append([bench, *["no search"] * len(corners)])
            continue
        lines.append([bench, *(str(found[corner]) if corner in found else "" for corner in corners)])
        differ += [f"{bench} at {corner}: code {found[corner]}, response {codes['response'][corner]}"
                   for corner in corners if corner in found and found[corner] != codes["response"][corner]]
    return markdown(["bench", *corners], lines), differ


def read_outcome(folder, bench, corner, rows):
    """What signoff sim left for one bench at one corner; reasons says why it did not run."""
    outcome = Outcome()
    stem = folder / f"{bench}.{corner}"
    status = read_status(stem.with_name(stem.name + ".status"))
    log = stem.with_name(stem.name + ".log")
    if status is None or not log.is_file():
        outcome.reasons.append("no exit status" if status is None else f"no log {log}")
        return outcome
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
    if status not in (0, 1):
        outcome.reasons.append(f"signoff sim exit {status}: {lines[-1] if lines else 'nothing printed'}")
        return outcome

    label = re.compile(rf"{re.escape(bench)} {re.escape(corner)}{CONDITIONS}: (.*)")
    summaries = [match[1] for match in map(label.fullmatch, lines) if match]
    if not summaries:
        outcome.reasons.append(f"no line starts with '{bench} {corner}'")
    outcome.reasons += [summary for summary in summaries if not SUMMARY.fullmatch(summary)]
    if not any(line.startswith("Not a sign-off.") for line in lines):
        outcome.reasons.append("signoff sim did not finish its report")

    expected = {row.name: row for row in rows if row.bench == bench}
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.fullmatch(line)
        status_word = match["status"].removesuffix(" on the schematic") if match else ""
        if not match or status_word not in STATUSES:
            outcome.reasons.append(f"unread line: {line}")
            continue
        if match["name"] not in expected:
            outcome.reasons.append(f"row {match['name']} is not a row of {bench}")
            continue
        if status_word == "not measured":
            outcome.reasons.append(f"{match['name']} not measured: {match['text']}")
            outcome.rows[match["name"]] = RowResult("not measured")
            continue
        measured = MEASURED.fullmatch(match["text"])
        if not measured or measured["corner"] != corner:
            outcome.reasons.append(f"unread line: {line}")
            continue
        if measured["limit"] != expected[match["name"]].limit:
            outcome.reasons.append(f"row {match['name']}: limit printed as {measured['limit']}, configured as {expected[match['name']].limit}")
            continue
        outcome.rows[match["name"]] = RowResult(match["status"], float(measured["value"]))
    for name in expected.keys() - outcome.rows.keys():
        outcome.reasons.append(f"row {name} was not printed")
    if outcome.reasons:
        return outcome

    # the exit status must agree with the rows, or the log was misread
    failing = any(result.status.startswith("missed") and not expected[name].stretch for name, result in outcome.rows.items())
    if status != int(failing):
        outcome.reasons.append(f"signoff sim exit {status} with {'a' if failing else 'no'} missed row")
        return outcome

    try:
        values = read_values(stem / "spec" / "values.csv")
        for name, result in outcome.rows.items():
            if not any(math.isclose(result.value, value, rel_tol=1e-6, abs_tol=1e-12) for value in values.get(name, [])):
                outcome.reasons.append(f"row {name}: {result.value:g} is not in values.csv")
        for name in values.keys() - outcome.rows.keys():
            outcome.reasons.append(f"values.csv holds row {name}, which was not printed")
        judged = {row.figure for row in expected.values()}
        figures = read_figures(stem / "spec" / bench)
    except ResultsError as error:
        outcome.reasons.append(str(error))
        return outcome
    outcome.figures = {name: span for name, span in figures.items() if name not in judged}
    if not expected and not outcome.figures:
        outcome.reasons.append("no figure was printed")
    return outcome


def figure_text(low, high):
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def markdown(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rows = [header, ["-" * width for width in widths], *lines]
    return "\n".join("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows)


def tables(config, corners, outcomes):
    """outcomes[(bench, corner)] is an Outcome. Returns the text and whether every bench ran."""
    parts = []
    lines = []
    for row in config.rows:
        cells = []
        for corner in corners:
            outcome = outcomes[row.bench, corner]
            result = outcome.rows.get(row.name)
            if not outcome.ran or result is None or math.isnan(result.value):
                cells.append("did not run")
            else:
                cells.append(f"{result.value:.4g} {row.unit}, {result.status}".replace(" ,", ","))
        lines.append([row.name + " (stretch)" * row.stretch, f"{row.limit} {row.unit}".strip(), *cells])
    if lines:
        parts.append(markdown(["row", "limit", *corners], lines))

    names = {}
    for bench in config.benches:
        for corner in corners:
            for name in outcomes[bench, corner].figures:
                names.setdefault((bench, name), None)
    lines = []
    for bench, name in names:
        spans = [outcomes[bench, corner].figures.get(name) for corner in corners]
        lines.append([f"{bench}.{name}", *(figure_text(*span) if span else "" for span in spans)])
    if lines:
        parts.append("Figures that no row judges\n\n" + markdown(["figure", *corners], lines))

    failed = [[bench, corner, "; ".join(outcomes[bench, corner].reasons)]
              for corner in corners for bench in config.benches if not outcomes[bench, corner].ran]
    if failed:
        parts.append("Benches that did not run\n\n" + markdown(["bench", "corner", "reason"], failed))
    return "\n\n".join(parts) + "\n", not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench and corner lists of a configuration, and the table of a signoff sim run")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("benches").add_argument("config")
    commands.add_parser("corners").add_argument("config")
    table = commands.add_parser("table")
    table.add_argument("config")
    table.add_argument("folder", type=Path)
    table.add_argument("corners", nargs="+")
    applied = commands.add_parser("codes")
    applied.add_argument("config")
    applied.add_argument("run", type=Path)
    arguments = parser.parse_args(argv)

    try:
        config = load_config(arguments.config, Path.cwd())
        if arguments.command == "benches":
            print("\n".join(config.benches))
            return 0
        if arguments.command == "codes":
            codes = applied_codes(arguments.run, config.benches, config.corners)
            text, differ = code_table(codes, config.corners)
            print(f"trim code applied by each bench of {config.name}, from {arguments.run}\n\n{text}")
            for line in differ:
                print(f"differs: {line}")
            return 1 if differ else 0
        if arguments.command == "corners":
            if not config.own_corners:
                raise ResultsError(f"{arguments.config}: no [[corner]] of its own")
            print("\n".join(config.own_corners))
            return 0
        if unknown := [corner for corner in arguments.corners if corner not in config.corners]:
            raise ResultsError(f"{arguments.config}: no corner {', '.join(unknown)}")
        outcomes = {(bench, corner): read_outcome(arguments.folder, bench, corner, config.rows)
                    for bench in config.benches for corner in arguments.corners}
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 2
    text, complete = tables(config, arguments.corners, outcomes)
    print(f"{config.name} at {', '.join(arguments.corners)}, signoff sim with no mismatch samples, logs in {arguments.folder}\n")
    print(text, end="")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
