"""Draws the datasheet curves from the response folder of a signoff run.

    python3 doc/plots.py build/signoff/cadbiquad/spec/response/tt
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.response import CODES, read_ac, read_code  # noqa: E402


def decibels(values, reference):
    return 20 * np.log10(np.abs(values) / reference)


def response_plot(folder, target):
    code = read_code(folder / "code.txt")
    frequency, wanted_i, wanted_q = read_ac(folder / f"resp_p{code}.txt")
    _, image_i, image_q = read_ac(folder / f"resp_n{code}.txt")
    reference = np.max(np.abs(wanted_i))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequency / 1e6, decibels(wanted_i, reference), label="+f input, out_i")
    axes.plot(frequency / 1e6, decibels(wanted_q, reference), "--", label="+f input, out_q")
    axes.plot(frequency / 1e6, decibels(image_i, reference), label="-f input (image), out_i")
    axes.plot(frequency / 1e6, decibels(image_q, reference), "--", label="-f input (image), out_q")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("response (dB, to peak)")
    axes.set_ylim(-70, 5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"response at {folder.name}, trim code {code}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


def trim_plot(folder, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    reference = None
    for code in CODES:
        frequency, wanted_i, _ = read_ac(folder / f"resp_p{code}.txt")
        if reference is None:
            reference = np.max(np.abs(wanted_i))
        axes.plot(frequency / 1e6, decibels(wanted_i, reference), label=f"code {code}")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("out_i (dB)")
    axes.set_ylim(-30, 10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"the eight trim codes at {folder.name}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    here = Path(__file__).resolve().parent
    response_plot(folder, here / f"response_{folder.name}.png")
    trim_plot(folder, here / f"trim_{folder.name}.png")
