"""Model header and ngspice start-up file for runs outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "stave.limits.toml"


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"corner {name} is not in {LIMITS.name}")


def header(name, seed=None):
    entry = corner(name)
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{entry['process']}{end}", "MOShv": f"mos_{entry['process']}{end}",
                "RES": f"res_{entry['res']}{end}", "CAP": f"cap_{entry['cap']}{end}", "HBT": f"hbt_{entry['hbt']}{end}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int)
    arguments = parser.parse_args()
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    (Path(arguments.folder) / "header.spice").write_text(header(arguments.corner, arguments.seed))
    spiceinit(arguments.folder)
    sys.exit(0)
