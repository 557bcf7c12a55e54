"""A bench's corner: its arguments, model header, cell netlist and ngspice start-up file, which signoff
sets and a run outside signoff writes for itself."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "stave.limits.toml"
# The corners of CI pair ss with hot and ff with cold, where process and temperature cancel. The
# crossings pair them the other way, and run outside signoff, which knows only the locked corners.
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "fast_hot", "process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"] + CROSSINGS:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"corner {name} is neither in {LIMITS.name} nor a crossing")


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


def arguments(parser=None):
    """--corner and --folder, from signoff's environment unless given."""
    parser = parser or argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parsed = parser.parse_args()
    if not parsed.folder:
        raise SystemExit("give --folder or run under signoff")
    return parsed


def cells(name, folder, leaves):
    """The model header, the cell netlist and ngspice's environment: signoff's under signoff, and
    otherwise the corner's header, the leaves' netlist and a start-up file written into folder."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), dict(os.environ)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "header.spice"
    models.write_text(header(name))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in leaves))
    spiceinit(folder)
    return models, netlist, dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", SIGNOFF_CORNER=name)


def supply_voltage(models, environment):
    if environment.get("SIGNOFF_VDD"):
        return float(environment["SIGNOFF_VDD"])
    found = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(models).read_text())
    if not found:
        raise MeasureError(f"no supply voltage in SIGNOFF_VDD or in {models}")
    return float(found.group(1))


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
