"""Draws the datasheet's plots from the runs of `signoff run` in build/signoff/joisar."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import conversions  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "joisar" / "spec"
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figure(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)$", log)
    if not match:
        raise SystemExit(f"plots: no {name} in a trim log")
    return float(match[1])


# OFFSET BEFORE AND AFTER TRIM
def offset_plot(path):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, colour in CORNERS.items():
        logs = sorted(RUNS.glob(f"trim/{corner}_sample_*/command.log"))
        if not logs:
            raise SystemExit(f"plots: no trim runs at {corner} under {RUNS}")
        texts = [log.read_text() for log in logs]
        before = [figure(text, "pretrim_offset_mv") for text in texts]
        after = [figure(text, "residual_offset_mv") for text in texts]
        axis.scatter(before, after, s=14, color=colour, label=f"{corner} ({len(logs)} samples)")
    axis.axhline(1.5, color="black", linestyle="--", linewidth=0.8)
    axis.text(-6.8, 1.55, "limit 1.5 mV", fontsize=8)
    axis.set_xlabel("offset before trim (mV)")
    axis.set_ylabel("offset left after trim (mV)")
    axis.set_xlim(-7, 7)
    axis.set_ylim(0, 2)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("Comparator offset trim, extracted layout", fontsize=10)
    fig.tight_layout()
    fig.savefig(path)


# ONE CONVERSION
def conversion_plot(path):
    table = conversions.read_table(RUNS / "convert" / "tt" / "convert.txt")
    records = conversions.conversions(table, 1.8)
    chosen = next(one for one in records if one["expected"] == 21)
    start, stop = chosen["sampled"] - 100e-9, chosen["valid"] + 100e-9
    time, top_p, top_n, comp_clk = (conversions.column(table, name)
                                    for name in ("time", "v(xcore.top_p)", "v(xcore.top_n)", "v(comp_clk)"))
    window = [index for index, when in enumerate(time) if start <= when <= stop]
    microseconds = [1e6 * time[index] for index in window]
    differential = [1e3 * (top_p[index] - top_n[index]) for index in window]
    clock = [comp_clk[index] for index in window]
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 3.8), dpi=110, sharex=True,
                                       gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(microseconds, differential, color="tab:blue", linewidth=1)
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylabel("top_p - top_n (mV)")
    upper.set_title(f"Conversion of {chosen['input_mv']:+.0f} mV at tt, code {chosen['code']}, extracted comparator", fontsize=10)
    upper.grid(alpha=0.3)
    lower.plot(microseconds, clock, color="tab:gray", linewidth=1)
    lower.set_ylabel("comp_clk (V)")
    lower.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(path)


def main():
    offset_plot(ROOT / "doc" / "offset_trim.png")
    conversion_plot(ROOT / "doc" / "conversion.png")


if __name__ == "__main__":
    main()
