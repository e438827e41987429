# ============================================================================
# lvs_netlist.py : scratch LVS schematic and the kit's KLayout LVS
# ============================================================================
# python3 layout/lvs_netlist.py [--gds GDS] [--run-dir DIR]

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import kit  # noqa: E402

ROOT    = os.path.join(HERE, "..")
NETLIST = os.path.join(ROOT, "spice", "lovaq_comparator.spice")
CELL    = "lovaq_comparator"
BUILD   = os.path.join(ROOT, "build", "lvs")
GDS     = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")

MATCH    = "Netlists match"
MISMATCH = "Netlists don't match"


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(text, cell=CELL):
    """The slice subcircuit with every MOS, cap_cmim and rhigh instance as a primitive element.

    The kit's LVS reader takes MOS devices only as M elements, and its own
    resistor and capacitor forms only as R and C elements.
    """
    lines = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            inside = True
            lines.append(" ".join(fields))
        elif inside and keyword == ".ends":
            lines.append(".ends " + cell)
            break
        elif inside and fields[0].upper().startswith("XM"):
            lines.append("M" + fields[0][1:] + " " + " ".join(fields[1:]))
        elif inside and len(fields) == 6 and fields[3] == "cap_cmim":
            lines.append("C" + fields[0][1:] + " " + " ".join(fields[1:]) + " m=1")
        elif inside and len(fields) == 7 and fields[4] == "rhigh":
            lines.append("R" + fields[0][1:] + " " + " ".join(fields[1:]) + " m=1")
        elif inside:
            raise ValueError(f"unexpected line in {cell}: {line}")
    if not inside or not lines[-1].startswith(".ends"):
        raise ValueError(f"no complete subcircuit {cell}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Kit LVS
# ----------------------------------------------------------------------------

def verdict(run_dir):
    """The comparison's own line from the run's logs; the summary table says PASS either way."""
    found = set()
    for folder, _, files in os.walk(run_dir):
        for name in files:
            if name.endswith(".log"):
                with open(os.path.join(folder, name), errors="replace") as handle:
                    text = handle.read()
                if re.search(MISMATCH, text):
                    found.add("mismatch")
                elif re.search(MATCH, text):
                    found.add("match")
    if found == {"match"}:
        return True
    if "mismatch" in found:
        return False
    raise RuntimeError(f"no comparison result in the logs of {run_dir}")


def main():
    parser = argparse.ArgumentParser(description="kit LVS of the slice against its netlist")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--run-dir", default=os.path.join(BUILD, "run"))
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        raise SystemExit(f"{args.gds}: no layout, run make gds first")
    os.makedirs(BUILD, exist_ok=True)
    cdl = os.path.join(BUILD, f"{CELL}.cdl")
    with open(args.netlist) as handle:
        text = schematic(handle.read())
    with open(cdl, "w") as handle:
        handle.write(text)

    run_dir = os.path.abspath(args.run_dir)
    if os.path.isdir(run_dir):
        for folder, _, files in os.walk(run_dir):
            for name in files:
                if name.endswith(".log"):
                    os.remove(os.path.join(folder, name))
    runner = os.path.join(kit.kit_root(), "tech", "lvs", "run_lvs.py")
    command = [sys.executable, runner, f"--layout={os.path.abspath(args.gds)}", f"--netlist={os.path.abspath(cdl)}",
               f"--topcell={CELL}", f"--run_dir={run_dir}"]
    result = subprocess.run(command, cwd=BUILD)
    if result.returncode not in (0, 1):
        raise SystemExit(f"run_lvs.py stopped with code {result.returncode}")
    if not verdict(run_dir):
        raise SystemExit(f"lvs: netlists don't match (logs in {run_dir})")
    print(f"lvs: netlists match (logs in {run_dir})")


if __name__ == "__main__":
    main()
