"""Copies a cell folder with every replica device, gate-node MIM and load unit of ra_timer repeated once."""
import re
import shutil
import sys
from pathlib import Path

REPLICA = {"XMsp", "XMsm", "XMeq", "XChp", "XChm", "XCip", "XCim", "XMtail", "XMamp", "XMclk", "XMip", "XMim", "XMnp",
           "XMnm", "XMpp", "XMpm", "XMhead", "XMrop", "XMrom", "XMreq", "XMrdp", "XMrdm", "Xboostp", "Xboostm",
           "XMlp", "XMlm", "XMplp", "XMplm"}


def double(text):
    out, inside = [], False
    for line in text.splitlines():
        out.append(line)
        if line.startswith(".subckt ra_timer "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        name = line.split(" ", 1)[0]
        if inside and (name in REPLICA or re.fullmatch(r"XCl[pm]\d+", name)):
            out.append(name + "_twin " + line.split(" ", 1)[1])
    return "\n".join(out) + "\n"


def main(source, target):
    target = Path(target)
    shutil.copytree(source, target, dirs_exist_ok=True)
    timer = target / "ra_timer.sp"
    timer.write_text(double(timer.read_text()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
