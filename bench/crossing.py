"""Run a command bench at a corner that signoff does not list."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWN = {"quad": "build/layout/quad.ext.spice"}


def model_section(process, res, cap):
    """The kit's .lib section for PROCESS with absolute includes; res and cap swapped if given."""
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = lib.read_text()
    match = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not match:
        sys.exit(f"crossing: no section {process} in {lib}")
    lines = []
    for line in match.group(1).splitlines():
        inc = re.match(r"\.include\s+(\S+)", line)
        if inc:
            name = inc.group(1)
            if res and "parameters_res_" in name:
                name = f"continuous/parameters_res_{res}.spice"
            if cap and "parameters_cap_" in name:
                name = f"continuous/parameters_cap_{cap}.spice"
            if (res or cap) and name.startswith("rescap/res_"):
                suffix = "__lin.spice" if name.endswith("__lin.spice") else ".spice"
                name = f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}{suffix}"
            line = f".include {lib.parent / name}"
        lines.append(line)
    return lines


def cell_netlist(cell):
    """A cell's netlist: the drawn quad's extraction (make layout), else the schematic."""
    if cell in DRAWN:
        path = ROOT / DRAWN[cell]
        if not path.exists():
            sys.exit(f"crossing: {path} is missing; run make layout first")
        return path
    return ROOT / "spice" / f"{cell}.spice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--res", choices=["low", "high"])
    parser.add_argument("--cap", choices=["low", "high"])
    parser.add_argument("--cells", default="dco", help="comma-separated cells of spice/")
    parser.add_argument("--netlist", help="a netlist to use in place of the cells")
    parser.add_argument("--name", help="corner name (default from the arguments)")
    parser.add_argument("--minutes", type=int, default=120,
                        help="time-out of each ngspice run of a bench that reads it (tdc_sweep)")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the bench command, after --")
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        sys.exit("crossing: give the bench command after --")
    name = args.name or f"{args.process}_{args.temp:g}C_{args.vdd:g}V" + (
        f"_r{args.res}" if args.res else "") + (f"_c{args.cap}" if args.cap else "")

    # write the corner's model section and the cells
    folder = ROOT / "build" / "crossing" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {name}"] + model_section(args.process, args.res, args.cap)
                                + [".option seed=1 method=trap", f".temp {args.temp:g}",
                                   f".param vdd={args.vdd:g}"]) + "\n")
    netlist = folder / "cells.spice"
    if args.netlist:
        netlist.write_text(Path(args.netlist).read_text())
    else:
        netlist.write_text("".join(cell_netlist(c).read_text() + "\n"
                                   for c in args.cells.split(",")))

    # run the bench as signoff would
    env = dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_PROCESS=args.process,
               SIGNOFF_VDD=f"{args.vdd:g}", SIGNOFF_TEMP=f"{args.temp:g}", SIGNOFF_SEED="1",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               TROUGHTRACK_RUN_MINUTES=str(args.minutes))
    print(f"crossing: {name} in {folder}", file=sys.stderr)
    sys.exit(subprocess.run(command, cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()
