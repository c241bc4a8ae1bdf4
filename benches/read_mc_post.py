"""Read SNM from the read_mc butterfly."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.snm import SnmError, snm_from_files  # noqa: E402


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"read_mc_post: no run folder or supply in the environment ({error})", file=sys.stderr)
        return 1

    try:
        result = snm_from_files(run / "curve_a.txt", run / "curve_b.txt", 0.0, vdd)
    except SnmError as error:
        print(f"read_mc_post: {error}", file=sys.stderr)
        return 1

    print(f"read_snm_mv = {result.snm * 1e3:.2f}")
    print(f"read_lobe_q_low_mv = {result.lobe_a * 1e3:.2f}")
    print(f"read_lobe_q_high_mv = {result.lobe_b * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
