"""Run a bench deck outside signoff: the corner's models, the leaf cells and the kit's cells ahead of it."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
from loop import KIT_CELLS, LEAVES, ROOT  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(folder)
    lines = Path(arguments.deck).read_text().replace("$ROOT", str(ROOT)).split("\n")
    includes = [corners.header(arguments.corner), f'.include "{Path(os.environ["PDK_ROOT"]) / KIT_CELLS}"',
                *(f'.include "{ROOT / "circuits" / name}.sp"' for name in LEAVES)]
    (folder / "deck.sp").write_text("\n".join([lines[0], *includes, *lines[1:]]) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
