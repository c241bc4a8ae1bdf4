"""Trim search run on measured retention outcomes."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "tb" / "search_memory.sv", ROOT / "tb" / "tb_search_table.sv"]


class SearchError(RuntimeError):
    pass


def outcome_letters(outcomes):
    """Sixteen letters, two per code from code 0: P pass, F fail, X not evaluated."""
    letters = []
    for code in range(8):
        for pattern in (0, 1):
            value = outcomes.get((code, pattern))
            if value is None:
                letters.append("X")
            elif isinstance(value, bool):
                letters.append("P" if value else "F")
            else:
                raise SearchError(f"outcome of code {code} pattern {pattern} is {value!r}, not True or False")
    unknown = set(outcomes) - {(code, pattern) for code in range(8) for pattern in (0, 1)}
    if unknown:
        raise SearchError(f"outcomes hold keys that are no (code, pattern): {sorted(unknown)}")
    return "".join(letters)


def parse(log):
    """The kept code and error flag that the bench printed."""
    code = re.findall(r"^kept_code = (\d)\s*$", log, re.M)
    error = re.findall(r"^trim_error = ([01])\s*$", log, re.M)
    if len(code) != 1 or len(error) != 1:
        raise SearchError("the search bench printed no single kept_code and trim_error")
    return int(code[0]), int(error[0])


def run_search(outcomes, folder):
    """Run rtl/trim_search.sv in Icarus against the outcomes; return (code, error flag)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    letters = outcome_letters(outcomes)

    # compile and run
    binary = folder / "search.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SearchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+outcomes={letters}"], capture_output=True, text=True)
    (folder / "search.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout or "FATAL" in ran.stderr:
        raise SearchError(f"the search failed on outcomes {letters}: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return parse(ran.stdout)


if __name__ == "__main__":
    import sys
    table = {}
    for word in sys.argv[1:]:
        key, _, value = word.partition("=")
        code, pattern = map(int, key.split(","))
        table[(code, pattern)] = value == "P"
    print(run_search(table, "build/search"))
