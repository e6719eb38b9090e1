"""Writes doc/headroom_table.rst from the headroom bench's logs at ss_cold and ff_hot.

    signoff sim signoff/cadbiquad.toml headroom --corner ss_cold,ff_hot --samples 0
    python3 doc/headroom.py build/signoff/cadbiquad.sim.headroom/spec/headroom
"""

import re
import sys
from pathlib import Path

CORNERS = ["ss_cold", "ff_hot"]
ROLES = {
    "xcg": "common-gate input", "xp13": "input bias source", "xp5": "replica diode", "xn5": "replica sink",
    "xpl": "gp line load", "xnl": "gn line load", "xcp": "class-AB control, p", "xcn": "class-AB control, n",
    "xd2": "translinear reference, p", "xdn2": "translinear reference, n", "xp0": "X stage, p", "xn0": "X stage, n",
}
OTHERS = {
    "ca2_i_6_xp": ("ca2_i_6 xp", "+6 copy, p"), "ca2_i_6_xnb": ("ca2_i_6 xnb", "+6 mirror output, n"),
    "ca2_i_6_xn": ("ca2_i_6 xn", "+6 copy, n"), "ca2_i_6_xpb": ("ca2_i_6 xpb", "+6 mirror output, p"),
    "ca2_q_6_xp": ("ca2_q_6 xp", "-6 copy, p"), "ca2_q_6_xn": ("ca2_q_6 xn", "-6 copy, n"),
    "bias_xp1": ("xbias xp1", "beta multiplier mirror"), "bias_xn2": ("xbias xn2", "beta multiplier, k = 4"),
    "bias_xo0": ("xbias xo0", "bias output sink"), "mid_xnt": ("xmid xnt", "amplifier tail"),
    "mid_xps": ("xmid xps", "level-shift source"), "mid_xns": ("xmid xns", "level-shift sink"),
    "mid_xno": ("xmid xno", "follower, n"), "mid_xpo": ("xmid xpo", "follower, p"),
}


def figures(path):
    text = path.read_text()
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    if not found:
        raise SystemExit(f"{path}: no figures")
    return found


def rows():
    for amplifier in ("in_i", "ca2_i"):
        for device, role in ROLES.items():
            yield f"{amplifier}_{device}", f"{amplifier} {device}", role
    for label, (device, role) in OTHERS.items():
        yield label, device, role


def main(folder):
    runs = {corner: figures(Path(folder) / corner / "run.log") for corner in CORNERS}
    header = ["device", "role"] + [f"{corner} {name}" for corner in CORNERS for name in ("Id (uA)", "Vgs (V)", "margin (V)")]
    body = []
    for label, device, role in rows():
        cells = [device, role]
        for corner in CORNERS:
            try:
                cells += [f"{runs[corner][label + '_id']:.2f}", f"{runs[corner][label + '_vgs']:.3f}", f"{runs[corner][label + '_margin']:+.3f}"]
            except KeyError as missing:
                raise SystemExit(f"{corner}: no figure {missing}")
        body.append(cells)
    widths = [max(len(row[k]) for row in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    offsets = [f"{name} {runs[corner][name]:+.1f} mV at {corner}" for name in ("x2i_offset_mv", "xin_offset_mv", "vcm_offset_mv") for corner in CORNERS]
    text = ".. written by doc/headroom.py from the headroom bench's logs\n\n" + "\n".join(lines) + "\n\nOffsets: " + ", ".join(offsets) + ".\n"
    Path(__file__).with_name("headroom_table.rst").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cadbiquad.sim.headroom/spec/headroom")
