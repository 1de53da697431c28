#!/usr/bin/env python3
"""Model header for one corner of the limits file, for project tests and block decks."""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "letnull.limits.toml"

# ngspice as sign-off runs it: HSPICE-compatible parsing moves the kit's devices by several
# per cent at 125 C and -40 C. Sign-off sets its own folder, which stays.
os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "spice"))
CROSSED = ROOT / "scripts" / "crossed_corners.toml"


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def crossed():
    return corners(CROSSED)


def header(name, limits=LIMITS):
    table = corners(limits)
    if name not in table and limits == LIMITS:
        table = crossed()
    if name not in table:
        raise KeyError(f"no corner {name!r} in {limits} or {CROSSED}")
    corner = table[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"sky130A model folder missing: {kit}")
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    rescap = "res_typical__cap_typical" if res == "typical" else f"res_{res}__cap_{cap}"
    parameter_res = "nom" if res == "typical" else res
    parameter_cap = "nom" if cap == "typical" else cap
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{parameter_res}.spice",
        f".include {kit}/continuous/parameters_cap_{parameter_cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for path in lines:
        if path.startswith(".include ") and not Path(path.split()[1]).is_file():
            raise FileNotFoundError(path.split()[1])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("-o", "--output")
    args = parser.parse_args()
    text = header(args.corner)
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
