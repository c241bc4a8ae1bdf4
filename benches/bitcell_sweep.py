#!/usr/bin/env python3
"""Bit cell sizing sweep."""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.snm import SnmError, snm  # noqa: E402

NETLIST = ROOT / "build" / "xschem" / "sh_bitcell.spice"
WORK = ROOT / "build" / "cell" / "sweep"
TABLE = ROOT / "doc" / "bitcell_sweep.csv"
PLOT = ROOT / "doc" / "plots" / "bitcell_sweep.png"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

PULL_DOWN = [0.42, 0.56, 0.70, 0.84, 0.98, 1.12, 1.26]
PULL_UP = [0.42, 0.56, 0.70, 0.84]
PASS_GATE = 0.42
SIZES = [(pd, pu) for pd in PULL_DOWN for pu in PULL_UP]

# Retention rails for the low-voltage hold column, bodies stay on VDD and VSS
RETENTION_VVDD = 1.2
RETENTION_VVSS = 0.6

# name, kit section, vdd, temp, samples per size, figures
NOMINAL = ("hold", "read", "ret", "write")
CONDITIONS = [
    ("tt", "tt", 1.80, 27, 1, NOMINAL),
    ("ss_hot", "ss", 1.62, 125, 1, NOMINAL),
    ("ss_cold", "ss", 1.62, -40, 1, NOMINAL),
    ("sf_cold", "sf", 1.62, -40, 1, NOMINAL),
    ("fs_hot", "fs", 1.98, 125, 1, NOMINAL),
    ("ss_hot_mc", "ss_mm", 1.62, 125, 20, ("read",)),
    ("sf_cold_mc", "sf_mm", 1.62, -40, 20, ("write",)),
    ("tt_ret_mc", "tt_mm", 1.80, 27, 20, ("ret",)),
]
SEED = 11

# The default gmin of 1 pS outweighs the leakage of a body-biased cell at
# -40 C and bends its retention curves below VVSS. 1e-16 moved hold SNM by
# under 1 mV against this value.
GMIN = 1e-15

# BL ramp of the write deck. Slow against the cell, so the trip lags by a few mV at most.
WRITE_RAMP = 2e-6

# Sweep points per curve. 16 mV steps moved read SNM by under 0.5 mV against 4 mV steps.
STEPS = 120
PARALLEL = 3

COLUMNS = [
    "condition", "process", "vdd", "temp", "samples", "w_pd_um", "w_pu_um", "w_pg_um",
    "hold_snm_mv", "hold_snm_sigma_mv", "read_snm_mv", "read_snm_sigma_mv",
    "write_trip_mv", "write_trip_sigma_mv", "ret_hold_snm_mv", "ret_hold_snm_sigma_mv",
]


def sized_cell():
    """Return sh_bitcell as a subcircuit with its widths as parameters."""
    if not NETLIST.exists():
        raise SystemExit(f"bitcell_sweep: {NETLIST} is missing; run make netlists")
    text = NETLIST.read_text().replace("\n+", " ")
    body = re.search(r"^\*\*\.subckt sh_bitcell (.*?)$(.*?)^\*\*\.ends", text, re.M | re.S)
    if not body:
        raise SystemExit(f"bitcell_sweep: no sh_bitcell subcircuit in {NETLIST}")

    lines = [".subckt sh_bitcell_sized " + body.group(1).strip() + " wpd=0.84 wpu=0.42 wpg=0.42"]
    roles = {"pd": 0, "pu": 0, "pg": 0}
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        gate, model = fields[2], fields[5]
        if "pfet" in model:
            role = "pu"
        elif gate.upper() == "WL":
            role = "pg"
        else:
            role = "pd"
        roles[role] += 1
        line, count = re.subn(r"\bW=[0-9.eE+-]+", "W={w%s}" % role, line)
        if count != 1:
            raise SystemExit(f"bitcell_sweep: cannot size {fields[0]}")
        lines.append(line)
    if roles != {"pd": 2, "pu": 2, "pg": 2}:
        raise SystemExit(f"bitcell_sweep: expected two of each device, found {roles}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_decks(folder, section, vdd, temp, samples, figures, sizes):
    """Write the butterfly deck and the write deck for every size, as needed."""
    instances = []
    writers = []
    saves = {"hold_a": [], "hold_b": [], "read_a": [], "read_b": [], "ret_a": [], "ret_b": [], "write": []}
    nodesets = []

    # Every cell gets its own bitline resistors. A shared one couples the
    # cells, and one write cell that flips drags the others with it.
    def cell(target, name, bl, blb, wl, q, qb, vvdd, vvss, pd, pu):
        target.append(f"rbl{name} {bl} bl{name} 100")
        target.append(f"rblb{name} {blb} blb{name} 100")
        target.append(
            f"x{name} bl{name} blb{name} {wl} {q} {qb} {vvdd} {vvss} vdd 0 sh_bitcell_sized "
            f"wpd={pd} wpu={pu} wpg={PASS_GATE}"
        )

    for index, (pd, pu) in enumerate(sizes):
        for sample in range(samples):
            tag = f"{index}_{sample}"
            runs = [
                ("hold", "0", "vdd", "0", "force"),
                ("read", "vdd", "vdd", "0", "force"),
                ("ret", "vret_low", "vret_high", "vret_low", "force_ret"),
            ]
            for kind, wl, vvdd, vvss, source in runs:
                if kind not in figures:
                    continue
                # Q forced gives curve A, QB forced gives curve B. Under mismatch
                # each butterfly pairs the right half of one instance with the
                # left half of another, which draws like one cell because its
                # six devices draw independently anyway.
                cell(instances, f"{kind}a{tag}", "vdd", "vdd", wl, f"{kind}qa{tag}", f"{kind}qba{tag}", vvdd, vvss, pd, pu)
                cell(instances, f"{kind}b{tag}", "vdd", "vdd", wl, f"{kind}qb{tag}", f"{kind}qbb{tag}", vvdd, vvss, pd, pu)
                instances.append(f"r{kind}a{tag} {source} {kind}qa{tag} 1m")
                instances.append(f"r{kind}b{tag} {source} {kind}qbb{tag} 1m")
                saves[f"{kind}_a"].append(f"v({kind}qba{tag})")
                saves[f"{kind}_b"].append(f"v({kind}qb{tag})")
            if "write" in figures:
                cell(writers, f"w{tag}", "bl_drive", "vdd", "vdd", f"wq{tag}", f"wqb{tag}", "vdd", "0", pd, pu)
                saves["write"].append(f"v(wq{tag})")
                nodesets.append(f"v(wq{tag})={vdd} v(wqb{tag})=0")

    head = [
        "* bit cell sizing sweep",
        f".lib {LIBRARY} {section}",
        f".temp {temp}",
        f".option seed={SEED} gmin={GMIN}",
        ".include sized_cell.spice",
        f"vvdd vdd 0 {vdd}",
    ]

    step = vdd / STEPS
    retention_step = (RETENTION_VVDD - RETENTION_VVSS) / STEPS
    lines = head + [
        "vforce force 0 0",
        f"vforce_ret force_ret 0 {RETENTION_VVSS}",
        f"vret_high vret_high 0 {RETENTION_VVDD}",
        f"vret_low vret_low 0 {RETENTION_VVSS}",
        *instances,
        ".control",
        "set wr_singlescale",
    ]
    for kind in ("hold", "read"):
        if kind in figures:
            lines += [
                "save " + " ".join(saves[f"{kind}_a"] + saves[f"{kind}_b"]),
                f"dc vforce 0 {vdd} {step:.6g}",
                f"wrdata {kind}.txt {' '.join(saves[f'{kind}_a'] + saves[f'{kind}_b'])}",
            ]
    if "ret" in figures:
        lines += [
            "save " + " ".join(saves["ret_a"] + saves["ret_b"]),
            f"dc vforce_ret {RETENTION_VVSS} {RETENTION_VVDD} {retention_step:.6g}",
            f"wrdata retention.txt {' '.join(saves['ret_a'] + saves['ret_b'])}",
        ]
    lines += [".endc", ".end"]
    decks = []
    if instances:
        (folder / "sweep.sp").write_text("\n".join(lines) + "\n")
        decks.append("sweep.sp")

    # The write trip comes from a slow BL ramp in a transient. A DC sweep
    # loses the bistable cells' states when ngspice restarts at a fold.
    if writers:
        ramp_start, ramp = 10e-9, WRITE_RAMP
        lines = head + [
            f"vbl bl_drive 0 pwl(0 {vdd} {ramp_start:.3g} {vdd} {ramp_start + ramp:.4g} 0)",
            *writers,
            *(f".nodeset {entry}" for entry in nodesets),
            ".control",
            "set wr_singlescale",
            "save v(bl_drive) " + " ".join(saves["write"]),
            f"tran {ramp / 2000:.3g} {ramp_start + ramp:.4g}",
            f"wrdata write.txt v(bl_drive) {' '.join(saves['write'])}",
            ".endc",
            ".end",
        ]
        (folder / "write.sp").write_text("\n".join(lines) + "\n")
        decks.append("write.sp")
    return decks


def jobs():
    """Split the conditions into decks. ngspice's set-up time grows faster
    than the cell count, so a mismatch condition gets one deck for each
    pull-down width. Every part has the same seed, so the sizes are
    compared on the same draws."""
    for condition in CONDITIONS:
        name, samples = condition[0], condition[4]
        if samples == 1:
            yield condition, WORK / name, SIZES
            continue
        for pd in PULL_DOWN:
            yield condition, WORK / name / f"pd{pd:.2f}", [(pd, pu) for pu in PULL_UP]


def run_job(job):
    condition, folder, sizes = job
    name, section, vdd, temp, samples, figures = condition
    label = str(folder.relative_to(WORK))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("hold.txt", "read.txt", "retention.txt", "write.txt", "sweep.sp", "write.sp"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "sized_cell.spice").write_text(sized_cell())
    decks = write_decks(folder, section, vdd, temp, samples, figures, sizes)

    print(f"  {label}: ngspice on {len(sizes) * samples} sizes and samples", flush=True)
    for deck in decks:
        log_path = folder / deck.replace(".sp", ".log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted", log_path.read_text(), re.I | re.M):
            raise RuntimeError(f"{label}: ngspice failed, see {log_path}")
    print(f"  {label}: done", flush=True)
    return analyse(condition, folder, sizes)


def load(path, columns):
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise RuntimeError(f"{path}: expected {columns + 1} columns, got {data.shape}")
    return data[:, 0], data[:, 1:]


def lobe_snm(sweep, curve_a, curve_b, low, high):
    try:
        return snm(sweep, curve_a, sweep, curve_b, low, high).snm
    except SnmError as error:
        # a flipped cell has no margin to report, so its size is marked as failing
        if "single-lobe" in str(error):
            return np.nan
        raise


def write_trip(bl, q, vdd):
    """BL voltage below which a cell holding Q high flips, BL falling."""
    if q[0] < vdd / 2:
        raise RuntimeError("a write cell did not start with Q high")
    low = np.nonzero(q < vdd / 2)[0]
    if low.size == 0:
        return np.nan
    k = low[0]
    return float(np.interp(vdd / 2, [q[k], q[k - 1]], [bl[k], bl[k - 1]]))


def spread(values):
    return values.std(ddof=1)


def summary(values, statistic):
    """Round a statistic, or mark the size as failing when a sample failed."""
    if not np.all(np.isfinite(values)):
        return "fail"
    return round(float(statistic(values)), 1)


def analyse(condition, folder, sizes):
    name, section, vdd, temp, samples, figures = condition
    count = len(sizes) * samples
    curves = {}
    for kind in ("hold", "read"):
        if kind in figures:
            force, both = load(folder / f"{kind}.txt", 2 * count)
            curves[kind] = (force, *np.split(both, 2, axis=1))
    if "ret" in figures:
        force, both = load(folder / "retention.txt", 2 * count)
        curves["ret"] = (force, *np.split(both, 2, axis=1))
    if "write" in figures:
        _, ramp = load(folder / "write.txt", count + 1)
        bl, write_q = ramp[:, 0], ramp[:, 1:]

    rows = []
    for index, (pd, pu) in enumerate(sizes):
        columns = range(index * samples, (index + 1) * samples)
        row = {
            "condition": name, "process": section.replace("_mm", ""), "vdd": vdd, "temp": temp,
            "samples": samples, "w_pd_um": pd, "w_pu_um": pu, "w_pg_um": PASS_GATE,
        }
        figures_mv = {}
        for kind, column in (("hold", "hold_snm"), ("read", "read_snm")):
            if kind in curves:
                force, curve_a, curve_b = curves[kind]
                figures_mv[column] = np.array(
                    [lobe_snm(force, curve_a[:, k], curve_b[:, k], 0.0, vdd) for k in columns]
                ) * 1e3
        if "ret" in curves:
            force, curve_a, curve_b = curves["ret"]
            figures_mv["ret_hold_snm"] = np.array(
                [lobe_snm(force, curve_a[:, k], curve_b[:, k], RETENTION_VVSS, RETENTION_VVDD) for k in columns]
            ) * 1e3
        if "write" in figures:
            figures_mv["write_trip"] = np.array([write_trip(bl, write_q[:, k], vdd) for k in columns]) * 1e3

        for column, values in figures_mv.items():
            row[f"{column}_mv"] = summary(values, np.mean)
            if samples > 1:
                row[f"{column}_sigma_mv"] = summary(values, spread)
        rows.append(row)
    return rows


def plot(rows):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def series(condition, column, pu):
        picked = [r for r in rows if r["condition"] == condition and r["w_pu_um"] == pu]
        return [r["w_pd_um"] for r in picked], [np.nan if r[column] in ("fail", "") else r[column] for r in picked]

    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5), sharex=True)
    panels = [
        (axes[0, 0], "tt", "read_snm", False, "Read SNM, tt 1.8 V 27 C (mV)", None),
        (axes[0, 1], "ss_hot_mc", "read_snm", True, "Read SNM mean - 3 sigma, ss 1.62 V 125 C (mV)", 120),
        (axes[1, 0], "sf_cold_mc", "write_trip", True, "BL write trip mean - 3 sigma, sf 1.62 V -40 C (mV)", None),
        (axes[1, 1], "tt_ret_mc", "ret_hold_snm", True,
         f"Hold SNM mean - 3 sigma, tt, rails {RETENTION_VVSS}/{RETENTION_VVDD} V (mV)", 50),
    ]
    for axis, condition, figure_name, low_end_only, title, limit in panels:
        for pu in PULL_UP:
            x, y = series(condition, f"{figure_name}_mv", pu)
            if low_end_only:
                _, sigma = series(condition, f"{figure_name}_sigma_mv", pu)
                y = np.array(y, dtype=float) - 3 * np.array(sigma, dtype=float)
            axis.plot(x, y, marker="o", label=f"PU {pu} um")
        if limit is not None:
            axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel(f"Pull-down width (um), pass gate {PASS_GATE} um, L 0.15 um")
    axes[0, 0].legend(fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=80)


def low_end(row, figure):
    mean, sigma = row[f"{figure}_mv"], row[f"{figure}_sigma_mv"]
    if "fail" in (mean, sigma):
        return "fail"
    return f"{mean - 3 * sigma:.0f}"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    print(f"bitcell_sweep: {len(SIZES)} sizes at {len(CONDITIONS)} conditions", flush=True)

    # run the decks a few at a time, one thread each
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        try:
            results = list(pool.map(run_job, jobs()))
        except (RuntimeError, SnmError) as error:
            print(f"bitcell_sweep: {error}", file=sys.stderr)
            return 1
    rows = [row for result in results for row in result]

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as handle:
        handle.write("# generated by benches/bitcell_sweep.py (make sweep); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    plot(rows)
    print(f"bitcell_sweep: wrote {TABLE.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")

    # print the main figures
    by_key = {(r["condition"], r["w_pd_um"], r["w_pu_um"]): r for r in rows}
    print(
        f"{'PD':>5} {'PU':>5} {'hold tt':>8} {'read tt':>8} {'read ss-3s':>10} {'trip sf':>8} "
        f"{'trip sf-3s':>10} {'ret tt':>8} {'ret tt-3s':>9}"
    )
    for pd, pu in SIZES:
        tt = by_key[("tt", pd, pu)]
        mc = by_key[("ss_hot_mc", pd, pu)]
        sf = by_key[("sf_cold", pd, pu)]
        sf_mc = by_key[("sf_cold_mc", pd, pu)]
        ret_mc = by_key[("tt_ret_mc", pd, pu)]
        print(
            f"{pd:5.2f} {pu:5.2f} {tt['hold_snm_mv']!s:>8} {tt['read_snm_mv']!s:>8} "
            f"{low_end(mc, 'read_snm'):>10} {sf['write_trip_mv']!s:>8} "
            f"{low_end(sf_mc, 'write_trip'):>10} {tt['ret_hold_snm_mv']!s:>8} {low_end(ret_mc, 'ret_hold_snm'):>9}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
