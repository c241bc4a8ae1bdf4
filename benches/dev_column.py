#!/usr/bin/env python3
"""Column development bench runner."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sh_bitcell", "sh_wldrv", "sh_precharge", "sh_wdrv", "sh_sense", "sh_replica", "sh_ctrl"]
SUPPLY = {"tt": 1.8, "ss": 1.62, "sf": 1.62, "ff": 1.98, "fs": 1.98}
TEMPERATURE = {"tt": 27, "ss": -40, "sf": -40, "ff": 125, "fs": 125}
EXPECTED = {"read_cycle2 dout": 1, "read_cycle4 dout": 0, "read_cycle6 dout": 1,
            "read_cycle7 dout": 0, "write_cycle1 q15": 1, "write_cycle3 q15": 0,
            "write_cycle5 q0": 1, "read_cycle9 dout": 1, "read_cycle10 dout": 0,
            "sleep_cycle8 q15": 0}
POSITIVE = ["t_access_ns", "t_sae_ns", "split_at_sae_mv", "t_write_ns", "t_wl_rise_ns",
            "t_precharge_ns", "p_column_uw"]
CEILING = {"wl_glitch_mv": 100.0, "sleep_wl15_max_mv": 100.0, "sleep_pchb_max_mv": 100.0}
FIGURE = re.compile(r"^(\S+(?: \S+)?) = (\S+)$")


def subckt_text(cell):
    """Turn xschem's commented top-level subcircuit into a plain one."""
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing, run make build/xschem/{cell}.spice")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        elif line.startswith("*+"):
            line = line[1:]
        elif line.strip() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Read 'name = number' lines; a non-numeric value is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"unparsed figure line: {line!r}") from error
    return figures


def check(figures):
    """Return a list of problems: wrong bits, missing or failed measures."""
    problems = []
    for name, want in EXPECTED.items():
        if name not in figures:
            problems.append(f"{name} missing")
        elif int(figures[name]) != want:
            problems.append(f"{name} = {figures[name]:g}, expected {want}")
    for key in POSITIVE:
        hits = [name for name in figures if name.split()[-1] == key]
        if not hits:
            problems.append(f"{key} missing")
        for name in hits:
            if figures[name] <= 0:
                problems.append(f"{name} = {figures[name]:g} (failed measure)")
    for name, ceiling in CEILING.items():
        if name not in figures:
            problems.append(f"{name} missing")
        elif figures[name] > ceiling:
            problems.append(f"{name} = {figures[name]:g}, above {ceiling:g}")
    return problems


def run(process, temp, vdd, pdk, outdir):
    folder = outdir / f"{process}_{temp:g}".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "cells.spice").write_text("".join(subckt_text(cell) for cell in CELLS))
    (folder / "setup.spice").write_text(
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
        f".temp {temp}\n.param vdd={vdd}\n"
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
        f".include cells.spice\n.include {ROOT}/spice/sh_rowdec.spice\n")
    (folder / "dev_column.sp").write_text((ROOT / "benches" / "dev_column.sp").read_text())

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "dev_column.sp"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "run.log").write_text(result.stdout + result.stderr)

    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if "stepping failed" in line:
            continue
        if re.search(r"\berror\b|failed|singular|timestep too small", line, re.IGNORECASE):
            problems.append(line.strip())
    figures = parse_figures(result.stdout)
    problems += check(figures)
    return figures, problems, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"],
                        help="process[:temp[:vdd]], e.g. ss:125")
    parser.add_argument("--out", default=str(ROOT / "build" / "periph"))
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        sys.exit("PDK_ROOT does not hold sky130A")

    failed = False
    for spec in args.corners:
        fields = spec.split(":")
        process = fields[0]
        if process not in SUPPLY:
            sys.exit(f"unknown corner {process}")
        temp = float(fields[1]) if len(fields) > 1 else TEMPERATURE[process]
        vdd = float(fields[2]) if len(fields) > 2 else SUPPLY[process]
        print(f"running {process}, {temp:g} C, {vdd:g} V", flush=True)
        figures, problems, cpu = run(process, temp, vdd, pdk, Path(args.out))
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}")
        print(f"  cpu_s = {cpu:.1f}")
        for problem in problems:
            print(f"  FAIL {problem}")
        failed |= bool(problems)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
