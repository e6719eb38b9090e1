"""Writes the output-copy cells at the end of cells/current_amp.spice, one line a finger.

The kit's models shift each device at the process corners by its total width, while Magic
extracts every finger of a drawn device as a device of its own. Each copy is therefore written
finger by finger, so that the schematic and the extracted core see the same devices.
"""

from pathlib import Path

CELL = Path(__file__).with_name("current_amp.spice")
MARK = "* output copies, written by cells/output_copies.py from here on"
INVERTING = [1, 2, 12]
NON_INVERTING = [1, 2, 8, 12]

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def finger(name, drain, gate, source, model, width, length):
    area = f"{{0.29*{width}}}"
    perimeter = f"{{2*{width}+0.58}}"
    return f"{name} {drain} {gate} {source} {source} {model} w={{{width}}} l={{{length}}} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}"


# one unit is half the x stage, one of its two pfet fingers of 1.2 um and one of its two nfet
# fingers of 0.5 um, both 0.5 um long, so n units copy the x stage n/2 times.
# below 0.42 um the nfet keeps its w/l with a longer channel
P_WIDTH, N_WIDTH = "1.2*wf", "max(0.42,0.5*wf)"
N_LENGTH = "0.5*max(0.42,0.5*wf)/(0.5*wf)"
MIRROR_LENGTH = "0.75*max(0.42,0.5*wf)/(0.5*wf)"


def inverting(units):
    lines = [f".subckt ca_out_inv{units} out gp gn vdd vss wf=1"]
    for k in range(1, units + 1):
        lines.append(finger(f"xp{k}", "out", "gp", "vdd", PFET, P_WIDTH, "0.5"))
        lines.append(finger(f"xn{k}", "out", "gn", "vss", NFET, N_WIDTH, N_LENGTH))
    return lines + [".ends"]


def non_inverting(units):
    # the mirror length trades its lag against the gain error from its diode voltage
    lines = [f".subckt ca_out_ninv{units} out gp gn vdd vss wf=1"]
    for k in range(1, units + 1):
        lines.append(finger(f"xp{k}", "a", "gp", "vdd", PFET, P_WIDTH, "0.5"))
        lines.append(finger(f"xna{k}", "a", "a", "vss", NFET, N_WIDTH, MIRROR_LENGTH))
        lines.append(finger(f"xnb{k}", "out", "a", "vss", NFET, N_WIDTH, MIRROR_LENGTH))
        lines.append(finger(f"xn{k}", "b", "gn", "vss", NFET, N_WIDTH, N_LENGTH))
        lines.append(finger(f"xpa{k}", "b", "b", "vdd", PFET, P_WIDTH, "0.75"))
        lines.append(finger(f"xpb{k}", "out", "b", "vdd", PFET, P_WIDTH, "0.75"))
    return lines + [".ends"]


def main():
    text = CELL.read_text()
    head = text[: text.index(MARK)] if MARK in text else text.rstrip() + "\n\n"
    cells = [MARK, ""]
    for units in INVERTING:
        cells += inverting(units) + [""]
    for units in NON_INVERTING:
        cells += non_inverting(units) + [""]
    CELL.write_text(head + "\n".join(cells).rstrip() + "\n")


if __name__ == "__main__":
    main()
