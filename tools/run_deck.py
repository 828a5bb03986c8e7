#!/usr/bin/env python3
"""Run one bench deck by hand at a corner of the locked table, in a run folder of its own."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def corner_table():
    with open(ROOT / "signoff/tick.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def model_lines(corner, mismatch):
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{corner.get('res', 'typ')}{end}",
                "CAP": f"cap_{corner.get('cap', 'typ')}{end}", "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in sections.items()]


def deck_body(deck):
    lines = deck.read_text().split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if re.match(r"(?i)\s*\.lib\s", line) and "libs.tech" in line:
            continue
        match = re.match(r"""(?i)(\s*\.include\s+)['"]?([^'"\s]+)['"]?(.*)""", line)
        if match and not os.path.isabs(match[2]):
            line = f'{match[1]}"{(deck.parent / match[2]).resolve()}"{match[3]}'
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--out", type=Path, help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args()

    corner = corner_table()[args.corner]
    vdd = args.vdd if args.vdd is not None else corner["vdd"]
    temp = args.temp if args.temp is not None else corner["temp"]
    folder = args.out or ROOT / "build/run" / f"{args.deck.stem}-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    header = model_lines(corner, args.seed is not None)
    header += [f".option seed={args.seed or 1}", f".temp {temp}"]
    params = [f".param vdd={vdd}"] + [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    params += [f".param {item}" for item in args.param]
    text = [f"* {args.deck.stem} at {args.corner}, {vdd} V, {temp} C"] + header + deck_body(args.deck.resolve()) + params + [".end", ""]
    (folder / "run.sp").write_text("\n".join(text))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.split("\n"):
        if re.match(r"\s*[A-Za-z_][\w().,\[\]#@-]*\s*=\s*\S", line) and not line.lstrip().startswith(("Doing", "Reference", "Note")):
            print(line.strip())
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    for line in errors[:10]:
        print("ERROR:", line.strip(), file=sys.stderr)
    return 1 if errors or done.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
