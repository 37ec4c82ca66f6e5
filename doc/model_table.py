"""usage: python3 doc/model_table.py RUN_DIR RUN_TEXT, from the project's root

RUN_DIR is build/signoff/kenab of signoff run signoff/kenab.toml, whose spec/model folder holds
the model command bench's log at each locked corner on the extracted core. RUN_TEXT names that
run in the captions. The tables replace the lines between the two marker comments of doc/model.rst.
"""
import os
import sys

from datasheet_table import CORNERS, figures_of, item

MODEL_PAGE = "doc/model.rst"
BEGIN = ".. model figures, typed out by doc/model_table.py"
END = ".. end of the model figures"

# heading, then the figures of one cell with the format of each, joined by " / "
AGREEMENT = [
    ("1 V step rising, transistors / model (ns)", ["transistor_settle_ns", "model_settle_ns"], ".2f"),
    ("difference (%)", ["settle_error_pct"], ".1f"),
    ("1 V step falling, transistors / model (ns)", ["transistor_settle_fall_ns", "model_settle_fall_ns"], ".2f"),
    ("difference (%)", ["settle_error_fall_pct"], ".1f"),
    ("rising tail, largest difference / rms (mV)", ["tail_peak_mv", "tail_rms_mv"], ".2f"),
    ("falling tail, largest difference / rms (mV)", ["tail_peak_fall_mv", "tail_rms_fall_mv"], ".2f"),
    ("falling overshoot, transistors / model (mV)", ["transistor_overshoot_fall_mv", "model_overshoot_fall_mv"], ".2f"),
    ("0.1 V step, rising / falling difference (%)", ["small_error_pct", "small_error_fall_pct"], ".1f"),
    ("model's phase margin (deg)", ["pm_deg"], ".1f"),
]

PARAMETERS = [
    ("a0 (dB)", ["a0_db"], ".1f"),
    ("p1 (Hz)", ["p1_hz"], ".0f"),
    ("p2 (MHz)", ["p2_mhz"], ".1f"),
    ("zero (MHz)", ["z_mhz"], ".1f"),
    ("doublet zero / pole (MHz)", ["doublet_zero_mhz", "doublet_pole_mhz"], ".1f"),
    ("slew rising / falling (V/us)", ["slew_rise_v_us", "slew_fall_v_us"], ".1f"),
    ("knee order rising / falling", ["knee_rise", "knee_fall"], ".2f"),
    ("a3 (1/V2)", ["a3_per_v2"], ".3f"),
    ("b2 (1/V) / b3 (1/V2)", ["b2_per_v", "b3_per_v2"], ".5f"),
]


def table(run_dir, caption, columns):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for index, heading in enumerate(["corner"] + [column[0] for column in columns]):
        lines.append(item(index == 0, heading))
    for corner in CORNERS:
        folder, figures = figures_of(run_dir, "model", corner)
        cells = [corner]
        for _, names, form in columns:
            missing = [name for name in names if name not in figures]
            if missing:
                sys.exit(f"{folder}: no figure {missing[0]} in its log")
            cells.append(" / ".join(format(figures[name], form) for name in names))
        for index, cell in enumerate(cells):
            lines.append(item(index == 0, cell))
    return lines + [""]


def main(args):
    if len(args) != 2:
        sys.exit(__doc__)
    run_dir, run_text = args
    if not os.path.isdir(os.path.join(run_dir, "spec", "model")):
        sys.exit(f"{run_dir}/spec/model: missing; run signoff run signoff/kenab.toml first")
    lines = [BEGIN, ""]
    lines += table(run_dir, f"The model against the extracted core, {run_text}", AGREEMENT)
    lines += table(run_dir, f"Parameters fitted in the same run, {run_text}", PARAMETERS)
    lines.append(END)
    with open(MODEL_PAGE) as handle:
        text = handle.read().split("\n")
    if BEGIN not in text or END not in text:
        sys.exit(f"{MODEL_PAGE}: the marker comments of the tables are missing")
    start, stop = text.index(BEGIN), text.index(END)
    text[start:stop + 1] = lines
    with open(MODEL_PAGE, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1:])
