import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.amplifier import read_figures, sigma_degrees, sigma_percent  # noqa: E402
from measure.spicedata import MeasureError, format_figure  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "cadbiquad.sim.ca" / "spec" / "ca"


def spread(folder, corner):
    samples = sorted(
        (path for path in Path(folder).glob(f"{corner}_sample_*") if re.fullmatch(rf"{re.escape(corner)}_sample_\d+", path.name)),
        key=lambda path: int(path.name.rsplit("_", 1)[1]),
    )
    if len(samples) < 2:
        raise MeasureError(f"{folder}: {len(samples)} samples at {corner}, a spread needs 2 or more")
    runs = [read_figures(path / "command.log") for path in samples]
    names = [name for name in runs[0] if name.endswith(("_gain", "_zx_ohm")) and not name.endswith("_loop_gain")]
    lags = [name for name in runs[0] if name.endswith("_lag_deg") and not name.endswith("_net_lag_deg")]
    if not names:
        raise MeasureError(f"{samples[0]}: no copy gain or Z_x")
    if not lags:
        raise MeasureError(f"{samples[0]}: no copy lag")
    for path, run in zip(samples[1:], runs[1:]):
        if set(run) != set(runs[0]):
            raise MeasureError(f"{path}: its figures differ from those of {samples[0].name}")
    figures = [("samples", len(runs))]
    figures += [(f"{name}_sigma_pct", sigma_percent([run[name] for run in runs], name)) for name in names]
    figures += [(f"{name[: -len('_deg')]}_sigma_deg", sigma_degrees([run[name] for run in runs], name)) for name in lags]
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/ca_sigma.py")
    parser.add_argument("folder", nargs="?", default=RUNS)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)
    try:
        lines = [format_figure(name, value) for name, value in spread(options.folder, options.corner)]
    except MeasureError as error:
        print(f"ca_sigma: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
