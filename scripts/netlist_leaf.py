#!/usr/bin/env python3
"""Netlist one xschem leaf cell into a .subckt that ngspice and signoff read."""

import os
import re
import subprocess
import sys
from pathlib import Path


def parameters(schematic):
    # xschem leaves a top cell's parameters off its .subckt line, so they are
    # taken from the template of the schematic's own symbol block (K {...}).
    block = re.search(r"(?ms)^K \{(.*?)^\}", schematic.read_text())
    template = re.search(r'template="([^"]*)"', block[1]) if block else None
    if not template:
        return ""
    pairs = re.findall(r"(\w+)=(\S+)", template[1])
    return " ".join(f"{name}={value}" for name, value in pairs if name != "name")


def main():
    schematic, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/xschem/xschemrc")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(output.parent), "-N", output.name, str(schematic)]
    subprocess.run(command, check=True, cwd=schematic.parent, stdout=subprocess.DEVNULL)
    text = output.read_text()
    if not re.search(rf"(?m)^\.subckt {schematic.stem}\b", text):
        sys.exit(f"{output}: xschem wrote no .subckt {schematic.stem}")
    extra = parameters(schematic)
    if extra:
        text = re.sub(rf"(?m)^(\.subckt {schematic.stem}\b.*)$", rf"\1 {extra}", text, count=1)
    output.write_text(text)


if __name__ == "__main__":
    main()
