#!/usr/bin/env python3
"""Read-back check of the array and rowcol benches, from the DOUT waveforms that the deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

LAST = stimulus.WORDS - 1


def main(bench):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if bench == "array":
        operations = stimulus.checkerboard_sequence() + stimulus.address_sequence()
        live = lambda address, bit: True
    elif bench == "rowcol":
        operations = stimulus.checkerboard_sequence()
        live = lambda address, bit: address == LAST or bit == LAST
    else:
        raise SystemExit(f"read_post: unknown bench {bench!r}")

    # read the waveforms
    print(f"read_post: reading {bench}_dout.txt at {vdd} V", flush=True)
    times, douts = stimulus.waveforms(folder / f"{bench}_dout.txt", stimulus.BITS)

    # count bits
    correct, counted = stimulus.check_reads(operations, times, douts, vdd, live)
    print(f"bits_correct = {correct.get('checkerboard', 0)}")
    print(f"bits_checked = {counted.get('checkerboard', 0)}")
    if bench == "array":
        print(f"address_bits_correct = {correct.get('address', 0)}")

    # take the slowest access; a dead or late read fails the run
    try:
        accesses = stimulus.access_times_ns(operations, times, douts, vdd, live, sections={"checkerboard"})
    except stimulus.ReadError as error:
        raise SystemExit(f"read_post: {error}") from None
    print(f"t_access_ns = {max(accesses):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: read_post.py array|rowcol")
    main(sys.argv[1])
