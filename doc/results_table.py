"""usage: python3 doc/results_table.py SCHEMATIC_DIR LAYOUT_CSV, from the project's root

SCHEMATIC_DIR is build/results/schematic of make results-schematic, and LAYOUT_CSV is
build/signoff/kenab/spec/values.csv of signoff run signoff/kenab.toml (extracted layout).
"""
import csv
import glob
import os
import re
import sys
import tomllib


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in the order written."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    specs = []
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        specs += rows_of(path)
    return specs + data.get("spec", [])


def read_values(paths):
    """Row name -> list of (where, value) over every csv; exits on a file that is not a values.csv."""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                sys.exit(f"{path}: not a values.csv of signoff (no row, where and value columns)")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    sys.exit(f"{path}: row {record['row']} has no number: {record['value']!r}")
                values.setdefault(record["row"], []).append((record["where"], value))
    return values


def margin(spec, value):
    """Distance to the nearer limit, positive where the figure meets the row."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def corner_of(where):
    """The corner that a where of values.csv names first ('tt sample 3', 'tt, sigma of 30 samples')."""
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def judged(spec, found):
    """The figures at the corners where the row is judged; a row without corners is judged at all."""
    corners = spec.get("corners")
    return [item for item in found if corners is None or corner_of(item[0]) in corners]


def worst(spec, found):
    """The (where, value) of least margin."""
    return min(found, key=lambda item: margin(spec, item[1]))


def figure(value):
    return f"{value:.5g}"


# rows judged at gain2_code = 1, printed in the gain -2 columns of the row they repeat at gain -1
GAIN2_TWINS = {
    "function_typical": "function_gain2_typical",
    "function": "function_gain2",
    "phase_margin_low": "phase_margin_gain2_low",
    "phase_margin_high": "phase_margin_gain2_high",
    "thd": "thd_gain2",
    "settling": "settling_gain2",
}


def worst_text(spec, found):
    """The worst figure and the corner it was met at, and its margin."""
    where, value = worst(spec, found)
    return f"{figure(value)} ({re.sub(r' gain2_code=[0-9.]+', '', where)})", margin(spec, value)


def main(args):
    if len(args) != 2:
        sys.exit(__doc__)
    schematic_dir, layout_csv = args
    schematic_files = sorted(glob.glob(os.path.join(schematic_dir, "*.csv")))
    if not schematic_files:
        sys.exit(f"{schematic_dir}: no values.csv files; run make results-schematic first")
    if not os.path.isfile(layout_csv):
        sys.exit(f"{layout_csv}: missing; run signoff run signoff/kenab.toml first")
    schematic = read_values(schematic_files)
    layout = read_values([layout_csv])
    specs = {spec["name"]: spec for spec in rows_of("signoff/kenab.toml")}
    print("| row | limit | schematic, worst | extracted, typical | extracted, worst | worst at | margin "
          "| gain -2, schematic worst | gain -2, extracted worst | status |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for spec in specs.values():
        if spec["name"] in GAIN2_TWINS.values():
            continue
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        unit = spec.get("unit", "")
        cells = [name, limit_text(spec)]
        found = judged(spec, schematic.get(spec["name"], []))
        cells.append(worst_text(spec, found)[0] if found else "not run")
        met = True
        found = judged(spec, layout.get(spec["name"], []))
        if found:
            where, value = worst(spec, found)
            left = margin(spec, value)
            met = left >= 0
            if "samples" in spec and "statistic" not in spec:
                values = [value for _, value in found]
                typical_text = f"{len(values)} samples, {figure(min(values))} to {figure(max(values))}"
            else:
                typical = [value for where, value in found if corner_of(where) == "tt"]
                typical_text = figure(typical[0]) if typical else "not run"
            cells += [typical_text, figure(value), where, f"{figure(left)} {unit}".strip()]
        else:
            met = None
            cells += ["not run", "not run", "", ""]
        twin = GAIN2_TWINS.get(spec["name"])
        if twin is None:
            cells += ["not a row at gain -2", "not a row at gain -2"]
        else:
            twin_spec = specs[twin]
            limit = "" if limit_text(twin_spec) == limit_text(spec) else f", limit {limit_text(twin_spec)}"
            for values in (schematic, layout):
                found = judged(twin_spec, values.get(twin, []))
                if found:
                    text, left = worst_text(twin_spec, found)
                    cells.append(text + limit)
                    if values is layout and met is not None:
                        met = met and left >= 0
                else:
                    cells.append("not run")
                    if values is layout:
                        met = None
        cells.append("no figure" if met is None else "met" if met else "missed")
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
