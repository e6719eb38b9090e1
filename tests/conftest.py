import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


class SpiceFiles:
    @staticmethod
    def write(path, names, columns):
        # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
        text = io.StringIO()
        text.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(text, np.column_stack(columns), fmt="% .8e", delimiter=" ", newline=" \n")
        Path(path).write_text(text.getvalue())

    def ac(self, path, frequency, out_i, out_q):
        names = ["frequency", "v(out_i)", "v(out_i)", "v(out_q)", "v(out_q)"]
        columns = [frequency, out_i.real, out_i.imag, out_q.real, out_q.imag]
        self.write(path, names, columns)

    def noise(self, path, frequency, density):
        self.write(path, ["frequency", "onoise_spectrum"], [frequency, density])

    def transient(self, path, time, out_i, out_q):
        self.write(path, ["time", "v(out_i)", "v(out_q)"], [time, out_i, out_q])


@pytest.fixture
def spice():
    return SpiceFiles()


def run_module(name, *arguments, directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, "-m", f"measure.{name}", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(number)
    return values


@pytest.fixture
def module():
    return run_module


@pytest.fixture
def parse():
    return figures


@pytest.fixture
def cases():
    return CASES


# the filter's cell files as one netlist, as the benches see them before a run
FILTER_CELLS = ["current_amp", "bias_gen", "trim_bank", "integrator_core", "midrail_ref", "complex_biquad"]


@pytest.fixture
def filter_cells():
    from benches.netlist import Netlist

    def load():
        netlist = Netlist("".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in FILTER_CELLS))
        netlist.drop_repeats()
        return netlist

    return load
