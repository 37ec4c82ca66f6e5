"""usage: python3 doc/datasheet_table.py RUN_DIR RUN_TEXT [BENCH=DIR=TEXT ...], from the project's root

RUN_DIR is build/signoff/kenab of signoff run signoff/kenab.toml, whose spec folder holds every
testbench's run at the corners of its rows on the extracted core. RUN_TEXT names that run in the
table's caption. BENCH=DIR=TEXT takes that testbench from the out folder DIR of a signoff sim run
named by TEXT, for a testbench that the sign-off runs at fewer corners. The table replaces the
lines between the two marker comments of doc/datasheet.rst.
"""
import csv
import os
import re
import sys

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
DATASHEET = "doc/datasheet.rst"
BEGIN = ".. electrical characteristics, typed out by doc/datasheet_table.py"
END = ".. end of the electrical characteristics"

# parameter, condition, bench, figure printed by the bench, unit, format, limit of the specification
CHARACTERISTICS = [
    ("Open-loop DC gain", "out at 0.5 V", "loop", "gain_low_db", "dB", ".1f", "80 min"),
    ("Open-loop DC gain", "out at vdd/2", "loop", "gain_mid_db", "dB", ".1f", ""),
    ("Open-loop DC gain", "out at vdd - 0.5 V", "loop", "gain_high_db", "dB", ".1f", "80 min"),
    ("Unity-gain frequency", "open loop, out at vdd/2", "loop", "ugf_mhz", "MHz", ".1f", "30 min"),
    ("Phase margin", "out at 0.5 V", "loop", "pm_low_deg", "deg", ".1f", "55 min"),
    ("Phase margin", "out at vdd/2", "loop", "pm_mid_deg", "deg", ".1f", ""),
    ("Phase margin", "out at vdd - 0.5 V", "loop", "pm_high_deg", "deg", ".1f", "55 min"),
    ("Loop crossover", "out at vdd/2", "loop", "crossover_mid_mhz", "MHz", ".1f", ""),
    ("Input noise density, amplifier", "100 kHz, loop broken, .noise", "loop", "noise_nv", "nV/rtHz", ".1f", "30 max (stretch)"),
    ("Input noise density, driver", "100 kHz at the in pin, closed loop, .noise", "loop", "noise_in_nv", "nV/rtHz", ".1f", ""),
    ("Input noise density, driver", "share of the testbench's 1 kohm sources", "loop", "noise_in_fixture_nv", "nV/rtHz", ".1f", ""),
    ("Gain, out over the in pin", "2 Vpp, 200 kHz", "drive", "gain", "", ".5f", "0.99 to 1.01 (gain -1), 1.98 to 2.02 (gain -2)"),
    ("THD", "2 Vpp, 200 kHz", "drive", "thd_db", "dBc", ".1f", "-66 max"),
    ("Second harmonic", "2 Vpp, 200 kHz", "drive", "hd2_db", "dBc", ".1f", ""),
    ("Third harmonic", "2 Vpp, 200 kHz", "drive", "hd3_db", "dBc", ".1f", ""),
    ("Supply current", "2 Vpp, 200 kHz", "drive", "idd_drive_ua", "uA", ".0f", ""),
    ("Settling to 1 mV", "out 1.15 V to 2.15 V", "step", "settle_ns", "ns", ".1f", "150 max"),
    ("Settling to 1 mV", "out 2.15 V to 1.15 V", "step", "settle_fall_ns", "ns", ".1f", ""),
    ("Slew rate, rising", "20 % to 80 % of the 1 V step", "step", "slew_rise_v_us", "V/us", ".1f", ""),
    ("Slew rate, falling", "80 % to 20 % of the 1 V step", "step", "slew_fall_v_us", "V/us", ".1f", ""),
    ("Overshoot, rising", "past 2.15 V after the rising edge", "step", "overshoot_rise_mv", "mV", ".2f", ""),
    ("Overshoot, falling", "past 1.15 V after the falling edge", "step", "overshoot_fall_mv", "mV", ".2f", "10 max (own row)"),
    ("Supply current at rest", "code 01, reference included", "idle", "idd_ua", "uA", ".0f", "1200 max at tt"),
    ("Supply current at rest", "code 00", "idle", "idd_code00_ua", "uA", ".0f", ""),
    ("Supply current at rest", "code 10", "idle", "idd_code10_ua", "uA", ".0f", ""),
    ("Supply current at rest", "code 11", "idle", "idd_code11_ua", "uA", ".0f", ""),
    ("Supply current in power-down", "pd high, reference included", "idle", "idd_pd_ua", "uA", ".2f", ""),
    ("Start-up time", "supply ramp of 1 us, from 90 %", "wake", "startup_us", "us", ".3f", "10 max"),
    ("Wake-up time", "from pd's falling edge", "wake", "wake_us", "us", ".3f", ""),
    ("Model settling against transistors", "1 V step, 0.1 %, rising", "model", "settle_error_pct", "%", ".1f",
     "15 max (own row beyond tt)"),
    ("Model settling against transistors", "1 V step, 0.1 %, falling", "model", "settle_error_fall_pct", "%", ".1f",
     "15 max (own row)"),
    ("Phase margin of the model's loop", "fitted poles, zero and doublet", "model", "pm_deg", "deg", ".1f", "55 min"),
]

FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s+=\s+(\S+)\s*$")


def printed(path):
    """Every 'name = number' line of a run's log."""
    if not os.path.isfile(path):
        sys.exit(f"{path}: missing; the run of this corner left no log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    continue
    return figures


def figures_of(run_dir, bench, corner):
    """The figures of a deck's log and of its post script, or of a command's log."""
    folder = os.path.join(run_dir, "spec", bench, corner)
    found = [os.path.join(folder, name) for name in ("run.log", "post.log", "command.log")
             if os.path.isfile(os.path.join(folder, name))]
    if not found:
        sys.exit(f"{folder}: no run.log or command.log; run signoff run signoff/kenab.toml first")
    figures = {}
    for path in found:
        figures.update(printed(path))
    return folder, figures


def offset_sigma(run_dir):
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"{path}: missing")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "offset":
                return record["where"], float(record["value"])
    sys.exit(f"{path}: no offset row")


def figure_at(logs, source, bench, folder_name, name):
    """One figure of one run, its logs read once and kept in logs."""
    key = (bench, folder_name)
    if key not in logs:
        logs[key] = figures_of(source, bench, folder_name)
    folder, figures = logs[key]
    if name not in figures:
        sys.exit(f"{folder}: no figure {name} in its logs")
    return figures[name]


def gain2_folders(source, bench):
    """Corner -> folder name of a testbench's runs at gain2_code = 1, as the sign-off names them."""
    found = {}
    folder = os.path.join(source, "spec", bench)
    for corner in CORNERS:
        names = [name for name in os.listdir(folder) if re.fullmatch(corner + r"_gain2_code_1(\.0)?", name)] \
            if os.path.isdir(folder) else []
        if names:
            found[corner] = names[0]
    return found


def item(first, text):
    return ("   * - " if first else "     - ") + text if text else ("   * -" if first else "     -")


def table(run_dir, run_text, others):
    logs = {}
    caption = run_text + "".join(f"; the {bench} testbench from {text}" for bench, (_, text) in others.items())
    lines = [BEGIN, "", f".. list-table:: Electrical characteristics on the extracted core, {caption}",
             "   :header-rows: 1", "   :widths: 24 24 8 8 8 16 7 13", ""]
    for index, cell in enumerate(["parameter", "condition", "min", "typ", "max", "gain -2: min, typ, max", "unit",
                                  "specification"]):
        lines.append(item(index == 0, cell))
    for parameter, condition, bench, name, unit, form, limit in CHARACTERISTICS:
        # the sign-off runs a testbench only at the corners of its rows, so idle runs at tt alone
        source = others[bench][0] if bench in others else run_dir
        corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(source, "spec", bench, corner))]
        if "tt" not in corners:
            sys.exit(f"{os.path.join(source, 'spec', bench)}: no run at tt")
        values = {corner: figure_at(logs, source, bench, corner, name) for corner in corners}
        low, high = min(values.values()), max(values.values())
        gain2 = {corner: figure_at(logs, source, bench, folder_name, name)
                 for corner, folder_name in gain2_folders(source, bench).items()}
        if gain2 and "tt" not in gain2:
            sys.exit(f"{os.path.join(source, 'spec', bench)}: runs at gain -2 but none at tt")
        gain2_text = ", ".join(format(value, form) for value in
                               (min(gain2.values()), gain2["tt"], max(gain2.values()))) if gain2 else "not run"
        cells = [parameter, condition, format(low, form), format(values["tt"], form), format(high, form), gain2_text,
                 unit, limit]
        if len(corners) == 1:
            cells[1] += ", tt only"
            cells[2] = cells[4] = ""
        for index, cell in enumerate(cells):
            lines.append(item(index == 0, cell))
    where, sigma = offset_sigma(run_dir)
    for index, cell in enumerate(["Input offset, sigma", where.replace("tt, ", "tt, untrimmed, "), "",
                                  f"{sigma:.2f}", "", "not run", "mV", "3 max (stretch)"]):
        lines.append(item(index == 0, cell))
    lines += ["", END]
    return lines


def main(args):
    if len(args) < 2:
        sys.exit(__doc__)
    run_dir, run_text = args[:2]
    others = {}
    for argument in args[2:]:
        parts = argument.split("=", 2)
        if len(parts) != 3 or not all(parts):
            sys.exit(f"{argument}: expected BENCH=DIR=TEXT\n{__doc__}")
        others[parts[0]] = (parts[1], parts[2])
    with open(DATASHEET) as handle:
        text = handle.read().split("\n")
    if BEGIN not in text or END not in text:
        sys.exit(f"{DATASHEET}: the marker comments of the table are missing")
    start, stop = text.index(BEGIN), text.index(END)
    text[start:stop + 1] = table(run_dir, run_text, others)
    with open(DATASHEET, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1:])
