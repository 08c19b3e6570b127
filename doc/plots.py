"""Datasheet plots from the run folders that signoff leaves. Run by `make plots`, never in CI."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import column_model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SPAN = 1.0
CODES = 1024
NOISE_TERMS = ["noise_cmp_uv", "noise_az_uv", "noise_store_uv", "noise_latch_uv", "noise_bank_uv",
               "noise_branch_uv", "noise_vn_uv", "noise_bottom_uv"]
NOISE_LABELS = ["pre1 and pre2\ncomparing", "pre1\nauto-zero", "storage\ncaps", "latch", "bank\nkT/C",
                "branch\nkT/C", "vn\nkT/C", "bottom plate\nkT/C"]
FIGURE = {"figsize": (6.4, 3.6), "dpi": 100}

CODE_ROW = re.compile(r"^code_row(\d+) = (\d+)\s+ideal (\S+)$", re.MULTILINE)
MODEL_ROW = re.compile(r"^model_code_row(\d+) = (\d+)$", re.MULTILINE)


class PlotError(RuntimeError):
    pass


def run_log(results, bench, folder, name):
    """The log a bench left in one run folder, e.g. spec/ramp/tt/command.log.

    The folder is named exactly: the noise bench also runs at each corner's own temperature for the
    gain row, so spec/noise/tt holds a 27 C run and spec/noise/tt_temp_85 the noise row's."""
    path = results / "spec" / bench / folder / name
    if not path.is_file():
        raise PlotError(f"no {name} of {bench} in {folder} under {results}")
    return path


def noise_folder(corner):
    """The run folder of the noise row, which the specification states at 85 C."""
    return f"{corner}_temp_85"


def figure_value(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{name} is printed {len(found)} times")
    return float(found[0])


def ramp_rows(text):
    """Ideal code, transistor code and model code of every row of one ramp log."""
    transistor = {int(row): (float(ideal), int(code)) for row, code, ideal in CODE_ROW.findall(text)}
    model = {int(row): int(code) for row, code in MODEL_ROW.findall(text)}
    if not transistor or sorted(transistor) != sorted(model):
        raise PlotError(f"ramp rows {sorted(transistor)} against model rows {sorted(model)}")
    return [(transistor[row][0], transistor[row][1], model[row]) for row in sorted(transistor)]


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_ramp(results, out):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        rows = ramp_rows(run_log(results, "ramp", corner, "command.log").read_text())
        ideal = [row[0] for row in rows]
        shift = (index - 1) * 6
        axis.plot([x + shift for x in ideal], [row[1] - row[0] for row in rows], "o", color=f"C{index}",
                  label=f"{corner} transistors")
        axis.plot([x + shift for x in ideal], [row[2] - row[0] for row in rows], "x", color=f"C{index}",
                  markersize=8, label=f"{corner} model")
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("(Vrst - Vsig) / LSB")
    axis.set_ylabel("code - (Vrst - Vsig) / LSB")
    axis.set_title("8-level ramp, extracted core and leaves, and model", fontsize=10)
    axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_linearity(results, out, sample):
    plt = pyplot()
    text = run_log(results, "model", f"ss_cold_sample_{sample}", "model.log").read_text()
    levels = column_model.transitions(text)
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    for side, color in (("a", "C0"), ("b", "C1")):
        dnl, inl = column_model.dnl_inl(levels[side])
        upper.plot(range(1, 1023), dnl, color=color, linewidth=0.6, label=f"branch {side.upper()}")
        lower.plot(range(1, 1024), inl, color=color, linewidth=0.6, label=f"branch {side.upper()}")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"model at ss_cold, mismatch sample {sample}, noise off", fontsize=10)
    upper.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_noise(results, out):
    plt = pyplot()
    fig, axis = plt.subplots(**FIGURE)
    width = 0.27
    for index, corner in enumerate(CORNERS):
        text = run_log(results, "noise", noise_folder(corner), "run.log").read_text()
        values = [figure_value(text, term) for term in NOISE_TERMS]
        total = figure_value(text, "noise_uv")
        axis.bar([term + (index - 1) * width for term in range(len(values))], values, width,
                 label=f"{corner}, total {total:.0f} uV")
    axis.set_xticks(range(len(NOISE_TERMS)), NOISE_LABELS, fontsize=7)
    axis.set_ylabel("uV rms at the input")
    axis.set_title("noise terms at 85 C, extracted core and leaves, estimate", fontsize=10)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def figure_of_merit(energy_pj, noise_uv):
    """ENOB from the noise estimate and quantization, and the energy per conversion step in fJ.

    A full-scale sine of the 1.0 V span against the rms of the noise and the quantization step."""
    if not energy_pj > 0 or not noise_uv > 0:
        raise PlotError(f"energy {energy_pj} pJ and noise {noise_uv} uV must both be positive")
    step = SPAN / CODES
    error = ((noise_uv * 1e-6) ** 2 + step ** 2 / 12) ** 0.5
    snr_db = 20 * math.log10(SPAN / (2 * math.sqrt(2)) / error)
    enob = (snr_db - 1.76) / 6.02
    return enob, energy_pj * 1e3 / 2 ** enob


def energy_lines(results):
    """The row energy of the ramp and the noise estimate at tt, with the figure of merit."""
    energy = figure_value(run_log(results, "ramp", "tt", "command.log").read_text(), "e_row_pj")
    noise = figure_value(run_log(results, "noise", noise_folder("tt"), "run.log").read_text(), "noise_uv")
    enob, fom = figure_of_merit(energy, noise)
    return [f"e_row_pj = {energy:.4g}", f"noise_uv = {noise:.4g}", f"enob = {enob:.3f}", f"fom_fj = {fom:.4g}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", type=Path, help="signoff's output folder of the column, e.g. build/signoff/daubranch_sar")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the model at ss_cold")
    args = parser.parse_args()
    try:
        plot_ramp(args.results, ROOT / "doc" / "ramp_codes.png")
        plot_linearity(args.results, ROOT / "doc" / "model_linearity.png", args.sample)
        plot_noise(args.results, ROOT / "doc" / "noise_terms.png")
        print("\n".join(energy_lines(args.results)))
    except (PlotError, column_model.ModelError, OSError) as failure:
        sys.exit(f"plots: {failure}")


if __name__ == "__main__":
    main()
