"""usage: python3 doc/headroom_table.py 'COLUMN TITLE=RUN.LOG' ...

Each log is a run.log of benches/headroom.sp, whose lines 'CASE xLEAF.xDEVICE MARGIN_MV' give the margins.
"""
import sys

CASES = {"low": "0.5 V", "high": "vdd - 0.5 V", "lowsink": "0.5 V, sinking", "highsink": "vdd - 0.5 V, sinking"}


def least_margins(path):
    """Device -> (least margin, case), in the order of the log; exits on a log with no margins."""
    least = {}
    with open(path) as log:
        for line in log:
            words = line.split()
            if len(words) != 3 or words[0] not in CASES:
                continue
            case, device, margin = words[0], words[1], float(words[2])
            if device not in least or margin < least[device][0]:
                least[device] = (margin, case)
    if not least:
        sys.exit(f"{path}: no device margins in the log")
    return least


def main(args):
    if not args or any("=" not in arg for arg in args):
        sys.exit(__doc__)
    columns = [arg.split("=", 1) for arg in args]
    tables = [least_margins(path) for _, path in columns]
    devices = list(tables[0])
    for (title, _), table in zip(columns, tables):
        if list(table) != devices:
            sys.exit(f"{title}: the log lists other devices than the first")
    print(".. list-table:: Least vds - vdss (mV), schematic")
    print("   :header-rows: 1")
    print()
    print("   * - device (leaf)")
    for title, _ in columns:
        print(f"     - {title}")
    for device in devices:
        leaf, name = device.split(".")
        print(f"   * - {name[1:]} ({leaf[1:]})")
        for table in tables:
            margin, case = table[device]
            print(f"     - {margin:.0f} ({CASES[case]})")


if __name__ == "__main__":
    main(sys.argv[1:])
