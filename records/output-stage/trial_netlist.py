"""Trial copy of the top cell and the mirror with an ideal bootstrap."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# Ideal elements of the trial, switched by deck parameters:
# boot_gate 1 puts the output bases and segments on lines held to VDD by 1 uF,
# vcas_mode 1 holds the VCAS line to VDD by 1 uF and 2 holds it to VSS,
# well_k and well_s 1 move the cascode wells and the source wells onto their own sources.
TRIAL_ELEMENTS = """
* trial only: ideal bootstrap of the output gate lines
rbootf gate gatef {{boot_gate > 0.5 ? 1e6 : 1e-3}}
cbootf gatef vdd {{boot_gate > 0.5 ? 1e-6 : 1e-21}}
{segment_lines}
* trial only: ideal hold of the VCAS line
cvcasdd {vcas} vdd {{vcas_mode > 0.5 && vcas_mode < 1.5 ? 1e-6 : 1e-21}}
cvcasss {vcas} vss {{vcas_mode > 1.5 ? 1e-6 : 1e-21}}
{wells}
"""

SEGMENT_LINE = """rboot{k} g{k} gf{k} {{boot_gate > 0.5 ? 1e6 : 1e-3}}
cboot{k} gf{k} vdd {{boot_gate > 0.5 ? 1e-6 : 1e-21}}"""

WELL = """rwa_{name} b_{name} {bulk} {{{switch} > 0.5 ? 1e12 : 1e-3}}
rwb_{name} b_{name} {source} {{{switch} > 0.5 ? 1e-3 : 1e12}}"""


def trial_mirror(text, vcas):
    """Return the mirror subcircuit with the trial's gate lines, VCAS hold and well switches."""
    lines = []
    wells = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            lines.append(line)
            continue
        name = fields[0]

        # put the output bases and segments on the trial's gate lines
        if re.fullmatch(r"xmo\d", name):
            fields[2] = "gatef"
        match = re.fullmatch(r"xms\d(\d)", name)
        if match:
            fields[2] = "gf" + match.group(1)

        # give every output source and cascode a switched well
        if re.fullmatch(r"xm[ok]\d|xms\d\d", name):
            switch = "well_k" if name.startswith("xmk") else "well_s"
            wells.append(WELL.format(name=name, bulk=fields[4], source=fields[3], switch=switch))
            fields[4] = "b_" + name

        if fields[0] == ".subckt":
            fields[1] = "scora_mirror_trial"
        if fields[0] == ".ends":
            lines.append(TRIAL_ELEMENTS.format(
                segment_lines="\n".join(SEGMENT_LINE.format(k=k) for k in range(4)),
                vcas=vcas, wells="\n".join(wells)))
            fields = [".ends", "scora_mirror_trial"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def trial_top(text):
    """Return the top cell renamed, on the trial mirror."""
    text = re.sub(r"\bscora_mirror\b", "scora_mirror_trial", text)
    return re.sub(r"\bscora\b", "scora_trial", text)


def main():
    vcas = sys.argv[1] if len(sys.argv) > 1 else "vcas"
    mirror = trial_mirror((ROOT / "spice/scora_mirror.spice").read_text(), vcas)
    top = trial_top((ROOT / "spice/scora.spice").read_text())
    out = HERE / "scora_trial.spice"
    out.write_text("* SCORA trial copy with ideal elements, never a product netlist\n\n"
                   + top + "\n" + mirror)
    print(f"trial_netlist: wrote {out.relative_to(ROOT)} with the VCAS hold on {vcas}")


if __name__ == "__main__":
    main()
