"""Writes doc/headroom_table.rst from the headroom bench's logs at ss_cold and ff_hot.

    signoff sim -j 1 signoff/cadbiquad.toml headroom --corner ss_cold --samples 0 --out RUNS/ss_cold
    signoff sim -j 1 signoff/cadbiquad.toml headroom --corner ff_hot --samples 0 --out RUNS/ff_hot
    python3 doc/headroom.py RUNS

Each corner's log is looked for as headroom/CORNER/run.log anywhere under the folder given, so
one run of both corners serves as well, build/signoff/cadbiquad.sim.headroom by default.
"""

import re
import sys
from pathlib import Path

from tables import grid

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.make_headroom import AMPLIFIERS, BLOCKS, CA_DEVICES, COPIES  # noqa: E402

CORNERS = ["ss_cold", "ff_hot"]
ROLES = {
    "xpb": "bias input diode", "xpn": "bias mirror to the n diode", "xnd": "bias diode, n",
    "xps": "X bias source", "xcg": "common-gate input", "xns": "gn line sink",
    "xcr": "common-gate replica", "xnr": "replica sink", "xcpr": "vcp replica", "xncp": "vcp sink",
    "xpcn": "vcn source", "xncr": "vcn replica", "xpr": "gp replica diode", "xnpr": "gp replica sink",
    "xp0": "X stage, p", "xn0": "X stage, n",
}
COPY_ROLES = {
    "xp1": "copy, p", "xpc1": "cascode, p", "xna1": "mirror diode, n", "xnb1": "mirror output, n",
    "xn1": "copy, n", "xnc1": "cascode, n", "xpa1": "mirror diode, p", "xpb1": "mirror output, p",
}
COPY_NAMES = {"in_i4": "gain-5", "ca2_i_6": "+6", "ca2_q_6": "-6"}
BLOCK_ROLES = {
    "bias": {"xp1": "beta multiplier mirror", "xn2": "beta multiplier, k = 4", "xo0": "bias output sink"},
    "mid": {
        "xnt": "amplifier tail", "xa2": "amplifier, vcm side", "xag": "amplifier mirror output",
        "xps": "stack driver", "xdn": "stack diode, n", "xdp": "stack diode, p", "xns": "stack sink",
        "xno": "follower, n, one finger", "xpo": "follower, p, one finger",
    },
}
NODES = [
    ("vcm_offset_mv", "vcm against the bench's mid-rail", "mV", "+.1f"),
    ("xin_offset_mv", "X of in_i against vcm", "mV", "+.1f"),
    ("xin_q_offset_mv", "X of in_q against vcm", "mV", "+.1f"),
    ("x1i_offset_mv", "X of ca1_i against vcm", "mV", "+.1f"),
    ("x1q_offset_mv", "X of ca1_q against vcm", "mV", "+.1f"),
    ("x2i_offset_mv", "X of ca2_i against vcm", "mV", "+.1f"),
    ("x2q_offset_mv", "X of ca2_q against vcm", "mV", "+.1f"),
    ("mid_follower_n_ua", "midrail_ref follower, n side, all fingers", "uA", ".2f"),
    ("mid_follower_p_ua", "midrail_ref follower, p side, all fingers", "uA", ".2f"),
    ("mid_vcm_load_ua", "current that vcm delivers", "uA", ".2f"),
    ("bias_vp_vn_mv", "bias_gen vp less vn", "mV", "+.1f"),
    ("bias_startup_pa", "bias_gen start-up diode xs1", "pA", ".2g"),
]


def figures(path):
    text = path.read_text()
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    if not found:
        raise SystemExit(f"{path}: no figures")
    return found


def log(folder, corner):
    found = sorted(Path(folder).glob(f"**/headroom/{corner}/run.log"))
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} logs of the headroom bench at {corner}, not one")
    return found[0]


def rows():
    for amplifier, _ in AMPLIFIERS:
        for device in CA_DEVICES:
            yield f"{amplifier}_{device}", f"{amplifier} {device}", role(ROLES, device)
    for label, path, _, devices in COPIES:
        for device in devices:
            yield f"{label}_{device}", f"{path.split('.')[-1]} {device}", f"{role(COPY_NAMES, label)} {role(COPY_ROLES, device)}"
    for label, path, _, devices in BLOCKS:
        for device in devices:
            yield f"{label}_{device}", f"{path.split('.')[-1]} {device}", role(BLOCK_ROLES.get(label, {}), device)


def role(roles, name):
    if name not in roles:
        raise SystemExit(f"no role for {name} in doc/headroom.py")
    return roles[name]


def figure(runs, corner, name):
    try:
        return runs[corner][name]
    except KeyError:
        raise SystemExit(f"{corner}: no figure {name}")


def table(header, body):
    return "\n".join(grid(header, body)).rstrip("\n")


def branches(runs):
    header = ["device", "role"] + [f"{corner} {name}" for corner in CORNERS for name in ("Id (uA)", "Vgs (V)", "margin (V)")]
    body = []
    for label, device, role in rows():
        cells = [device, role]
        for corner in CORNERS:
            cells += [
                f"{figure(runs, corner, label + '_id'):.2f}",
                f"{figure(runs, corner, label + '_vgs'):.3f}",
                f"{figure(runs, corner, label + '_margin'):+.3f}",
            ]
        body.append(cells)
    return table(header, body)


def nodes(runs):
    header = ["figure", "unit"] + CORNERS
    body = [[text, unit] + [format(figure(runs, corner, name), style) for corner in CORNERS] for name, text, unit, style in NODES]
    return table(header, body)


def main(folder):
    runs = {corner: figures(log(folder, corner)) for corner in CORNERS}
    text = ".. written by doc/headroom.py from the headroom bench's logs\n\n" + branches(runs) + "\n\n" + nodes(runs) + "\n"
    Path(__file__).with_name("headroom_table.rst").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cadbiquad.sim.headroom")
