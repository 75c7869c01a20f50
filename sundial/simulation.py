"""ngspice runs under signoff, their settings, netlist reading, and the converter's frame timing."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# frame of 16 clock cycles at 32 MHz
PERIOD = 31.25e-9
FRAME = 16 * PERIOD


def pwl(times, values):
    return " ".join(f"{time:.4e} {value:.6f}" for time, value in zip(times, values))


def include_lines(header, netlist):
    return "\n".join(f'.include "{path}"' for path in (header, netlist, ROOT / "spice/cdac.spice",
                                                       ROOT / "spice/sar_adc.spice"))


def control_lines(table, saved, steps=""):
    """Run, then write the saved vectors, after any steps that derive more of them."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
{steps}wrdata {table} {saved}
quit
.endc
.end"""


def subcircuits(text):
    """Ports and elements of each .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        ports = [word.lower() for word in match[2].split() if "=" not in word]
        elements = [line.split() for line in match[3].split("\n") if line.strip() and line[0] not in "*."]
        cells[match[1].lower()] = (ports, elements)
    return cells


def terminals(element):
    """Nodes of a kit device: every word before its model."""
    words = [word.lower() for word in element[1:]]
    for index, word in enumerate(words):
        if word.startswith("sky130_fd_pr__"):
            return words[:index]
    raise SystemExit(f"{element[0]} is not a kit device")


def settings():
    """Folder, header, netlist, VDD and VREF of this signoff run."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF")
               if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: run this bench through signoff")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))


def run_deck(folder, name, text):
    """Run one deck in ngspice and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:error|timestep too small|singular matrix|aborted|no such).*$", text)
    if done.returncode != 0 or trouble:
        raise SystemExit(f"ngspice failed (exit {done.returncode}): {trouble[:3]}; see {log}")
    return text


def simulate(folder, name, text):
    """Run one deck in ngspice and return the table it wrote to NAME.txt."""
    run_deck(folder, name, text)
    return read_table(folder / f"{name}.txt")


def read_table(path):
    if not path.exists():
        raise SystemExit(f"{path}: ngspice wrote no data")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable line ({error})")
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 100:
        raise SystemExit(f"{path}: garbled table")
    return {name: table[:, column] for column, name in enumerate(names)}
