"""usage: python3 doc/crossings_table.py build/crossings, from the project's root

The folder holds the logs BENCH-CORNER.txt that make crossings writes, and failed.txt if a run failed.
"""
import glob
import os
import re
import sys
import tomllib

ROW = re.compile(r"^row (\w+), (met|missed)(?: on the schematic)?: (\S+) (.*?) ?\((.+?)\) at (\S+)")
NOT_MEASURED = re.compile(r"^row (\w+), (.*)$")


BENCHES = ["loop", "drive", "step", "idle", "wake", "headroom", "idle_gain2", "wake_gain2", "headroom_gain2"]


def order(path):
    """Logs in the order of the testbenches in make crossings, then of their names."""
    bench = os.path.basename(path).split("-", 1)[0]
    return (BENCHES.index(bench) if bench in BENCHES else len(BENCHES), path)


def main(args):
    if len(args) != 1:
        sys.exit(__doc__)
    folder = args[0]
    logs = sorted((path for path in glob.glob(os.path.join(folder, "*-*.txt"))
                   if not os.path.basename(path).startswith("failed-")), key=order)
    if not logs:
        sys.exit(f"{folder}: no logs of make crossings")
    with open("benches/crossings.toml", "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    rows, figures, failed = [], {}, []
    for path in logs:
        bench, corner = os.path.basename(path)[:-4].split("-", 1)
        if corner not in corners:
            sys.exit(f"{path}: {corner} is not a corner of benches/crossings.toml")
        found = False
        with open(path) as log:
            for line in log:
                match = ROW.match(line)
                if match:
                    name, status, value, unit, limit, _ = match.groups()
                    text = f"{value} {unit}".strip() + ("" if status == "met" else " (missed)")
                elif unmeasured := NOT_MEASURED.match(line):
                    name, rest = unmeasured.groups()
                    text, limit = rest, ""
                else:
                    continue
                found = True
                # testbenches run once more at gain -2 print the rows of gain -1
                if bench.endswith("_gain2"):
                    name += " at gain -2"
                if name not in rows:
                    rows.append(name)
                if limit and not figures.get((name, "limit")):
                    figures[name, "limit"] = f"{limit} {unit}".strip()
                figures[name, corner] = text
        if not found:
            failed.append(f"{bench} at {corner}: the log holds no row line")
    failed_list = os.path.join(folder, "failed.txt")
    if os.path.isfile(failed_list):
        with open(failed_list) as handle:
            failed += [line.strip() for line in handle if line.strip()]
    print(".. list-table:: Figures at the crossings, extracted layout (headroom: schematic)")
    print("   :header-rows: 1")
    print()
    print("   * - row")
    print("     - limit")
    for corner in corners:
        print(f"     - {corner}")
    for name in rows:
        print(f"   * - {name}")
        print(f"     - {figures.get((name, 'limit'), '')}")
        for corner in corners:
            print(f"     - {figures.get((name, corner), 'not run')}")
    print()
    if failed:
        print("Failed runs:")
        print()
        for line in failed:
            print(f"- {line}")
    else:
        print("No run failed.")


if __name__ == "__main__":
    main(sys.argv[1:])
