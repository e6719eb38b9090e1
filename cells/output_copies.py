"""Writes the output-copy cells at the end of cells/current_amp.spice, one line a finger.

The kit's models shift each device at the process corners by its total width, while Magic
extracts every finger of a drawn device as a device of its own. Each copy is therefore written
finger by finger, so that the schematic and the extracted core see the same devices.
"""

from pathlib import Path

CELL = Path(__file__).with_name("current_amp.spice")
MARK = "* output copies, written by cells/output_copies.py from here on"
INVERTING = [1, 2, 12]
NON_INVERTING = [1, 2, 10, 12]
# the input gain of 5 copies five units into mirrors of 1:2, which saves a third of its
# current; the input gain is alike on i and q, so its mirror lag costs no image rejection
MIRROR_RATIO = {10: 2}

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIRROR_NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, gate, source, model, width, length, body=None):
    area = f"{{0.29*{width}}}"
    perimeter = f"{{2*{width}+0.58}}"
    return f"{name} {drain} {gate} {source} {body or source} {model} w={{{width}}} l={{{length}}} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}"


# one unit is half the x stage, one of its two pfet fingers of 6 um and one of its two nfet
# fingers of 1 um, both 1 um long, so n units copy the x stage n/2 times
P_WIDTH, N_WIDTH = "6*wf", "max(0.42,wf)"
N_LENGTH = "max(0.42,wf)/wf"

# the cascodes run at the density of their replicas in current_amp, so each copy's drain sits
# near ref as the x stage's does, and the mirror diodes can sit lower than the output node
P_CASCODE, N_CASCODE = "4*wf", "max(0.42,2*wf)"
# narrow short mirrors: at this density the diode sits near the output node's dc level, so the
# two drains match, and the mirror pole stays near 300 mhz
N_MIRROR, P_MIRROR = "0.42", "0.42"
MIRROR_LENGTH = "0.5"
# the input gain's mirrors are four times the area at half the density: its copy sigma set most of
# the image of a mismatch sample, and its mirror lag is alike on I and Q (note on image rejection
# under mismatch)
INPUT_MIRROR, INPUT_MIRROR_LENGTH = "0.84", "1"
INPUT_GAIN_UNITS = 10


def inverting(units):
    lines = [f".subckt ca_out_inv{units} out gp gn vcp vcn vdd vss wf=1"]
    for k in range(1, units + 1):
        lines.append(finger(f"xp{k}", "out", "gp", "vdd", PFET, P_WIDTH, "1"))
        lines.append(finger(f"xn{k}", "out", "gn", "vss", NFET, N_WIDTH, N_LENGTH))
    return lines + [".ends"]


def non_inverting(units, ratio=1):
    if units == INPUT_GAIN_UNITS:
        n_mirror, p_mirror, length = INPUT_MIRROR, INPUT_MIRROR, INPUT_MIRROR_LENGTH
    else:
        n_mirror, p_mirror, length = N_MIRROR, P_MIRROR, MIRROR_LENGTH
    lines = [f".subckt ca_out_ninv{units} out gp gn vcp vcn vdd vss wf=1"]
    for k in range(1, units // ratio + 1):
        lines.append(finger(f"xp{k}", f"c{k}", "gp", "vdd", PFET, P_WIDTH, "1"))
        lines.append(finger(f"xpc{k}", "a", "vcp", f"c{k}", PFET, P_CASCODE, "0.5", "vdd"))
        lines.append(finger(f"xna{k}", "a", "a", "vss", MIRROR_NFET, n_mirror, length))
        lines.append(finger(f"xn{k}", f"d{k}", "gn", "vss", NFET, N_WIDTH, N_LENGTH))
        lines.append(finger(f"xnc{k}", "b", "vcn", f"d{k}", NFET, N_CASCODE, "0.5", "vss"))
        lines.append(finger(f"xpa{k}", "b", "b", "vdd", PFET, p_mirror, length))
    for k in range(1, units + 1):
        lines.append(finger(f"xnb{k}", "out", "a", "vss", MIRROR_NFET, n_mirror, length))
        lines.append(finger(f"xpb{k}", "out", "b", "vdd", PFET, p_mirror, length))
    return lines + [".ends"]


def main():
    text = CELL.read_text()
    head = text[: text.index(MARK)] if MARK in text else text.rstrip() + "\n\n"
    cells = [MARK, ""]
    for units in INVERTING:
        cells += inverting(units) + [""]
    for units in NON_INVERTING:
        cells += non_inverting(units, MIRROR_RATIO.get(units, 1)) + [""]
    CELL.write_text(head + "\n".join(cells).rstrip() + "\n")


if __name__ == "__main__":
    main()
