"""Hold butterfly of one bit cell."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.snm import SnmError, snm_from_files  # noqa: E402

STEPS = 200

# Open side of the broken loop. At -40 C a body-biased cell leaks attoamperes,
# so even 1 Tohm would load the released node and close a lobe falsely.
OPEN_OHMS = "1e20"

# The default gmin of 1 pS outweighs a body-biased cell's leakage at -40 C
# and bends the curves below VVSS, so the deck lowers it.
DEFAULT_OPTIONS = "gmin=1e-15"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|undefined parameter", re.I | re.M)


class ButterflyError(RuntimeError):
    """A butterfly run that gave no figure."""


def hold_deck(header, netlist, vvdd, vvss, name="hold_butterfly", vdd=None, options=DEFAULT_OPTIONS):
    """Return the deck text for one cell's hold butterfly between the rails vvss and vvdd.

    Bodies sit on VDD and VSS, WL is low and both bitlines are at VDD. vdd
    defaults to the header's own .param vdd. options go on an .option
    line after the header. The loop is broken at Q, then
    at QB, in the same instance so that both curves share a mismatch draw.
    """
    if not vvdd > vvss:
        raise ButterflyError(f"rails {vvss} to {vvdd} V are not in order")
    supply = "{vdd}" if vdd is None else f"{vdd}"
    step = (vvdd - vvss) / STEPS
    # end the sweep a hair past VVDD, since rounding can stop it one step short
    stop = vvdd + 0.01 * step
    option_line = f".option {options}\n" if options else ""
    return f"""* {name}: hold butterfly of one bit cell
.include {header}
{option_line}.include {netlist}

* supply, rails, wordline and bitlines
vbf_vdd bf_vdd 0 {supply}
vbf_vvdd bf_vvdd 0 {vvdd}
vbf_vvss bf_vvss 0 {vvss}
rbf_wl 0 bf_wl 100
rbf_bl bf_vdd bf_bl 100
rbf_blb bf_vdd bf_blb 100

xbf_cell bf_bl bf_blb bf_wl bf_q bf_qb bf_vvdd bf_vvss bf_vdd 0 sh_bitcell

* break the loop at Q, then at QB, from one swept source
.param bf_r_q=1m bf_r_qb={OPEN_OHMS}
vbf_force bf_force 0 {vvss}
rbf_force_q bf_force bf_q {{bf_r_q}}
rbf_force_qb bf_force bf_qb {{bf_r_qb}}

.control
save v(bf_q) v(bf_qb)
dc vbf_force {vvss} {stop:.9g} {step:.9g}
wrdata {name}_a.txt v(bf_qb)
alterparam bf_r_q={OPEN_OHMS}
alterparam bf_r_qb=1m
reset
dc vbf_force {vvss} {stop:.9g} {step:.9g}
wrdata {name}_b.txt v(bf_q)
.endc

.end
"""


def hold_snm(header, netlist, vvdd, vvss, folder, name="hold_butterfly", vdd=None, options=DEFAULT_OPTIONS):
    """Run one cell's hold butterfly in folder and return its SNM in volts.

    header holds the models, temperature and .param vdd (signoff's
    $SIGNOFF_HEADER), netlist holds sh_bitcell ($SIGNOFF_NETLIST). Raises
    ButterflyError when ngspice fails and SnmError when the butterfly has
    no second lobe.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ButterflyError(f"{path} is missing")

    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    curves = [folder / f"{name}_a.txt", folder / f"{name}_b.txt"]
    for stale in curves:
        stale.unlink(missing_ok=True)
    deck.write_text(hold_deck(header, netlist, vvdd, vvss, name, vdd, options))

    # Outside signoff, give ngspice its settings from a folder of our own
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        settings = folder / f"{name}_init"
        settings.mkdir(exist_ok=True)
        (settings / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(settings)

    with open(log, "w") as handle:
        done = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment
        )
    text = log.read_text()
    if done.returncode != 0 or ERROR.search(text):
        raise ButterflyError(f"ngspice failed on {deck}, see {log}")
    for path in curves:
        if not path.is_file():
            raise ButterflyError(f"ngspice wrote no {path.name}, see {log}")

    return snm_from_files(curves[0], curves[1], vvss, vvdd).snm


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="hold SNM of one sh_bitcell between two rails")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("vvdd", type=float)
    parser.add_argument("vvss", type=float)
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--options", default=DEFAULT_OPTIONS, help="ngspice .option text")
    args = parser.parse_args(argv)
    try:
        value = hold_snm(
            args.header, args.netlist, args.vvdd, args.vvss, args.folder, vdd=args.vdd, options=args.options
        )
    except (ButterflyError, SnmError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
