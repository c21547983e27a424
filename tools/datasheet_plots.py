#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py   main curves of the datasheet from its records
# ============================================================================

import argparse
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tuned_column import records  # noqa: E402

LIMITS = ROOT / "signoff" / "column.limits.toml"

SIZE = (5.0, 3.4)
DPI  = 100

NOISE_PARTS = [
    ("column_uv",     "column line"),
    ("clamp_uv",      "clamp kT/C"),
    ("comparator_uv", "comparator"),
    ("readout_uv",    "readout total"),
]


def save(figure, picture):
    picture = Path(picture)
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Transfer curve and residual
# ----------------------------------------------------------------------------

def transfer_data(folder, corners=records.CORNERS):
    return records.transfer_record(Path(folder) / "transfer.csv", corners)


def transfer_plot(folder, picture, corners=records.CORNERS):
    curves = transfer_data(folder, corners)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for corner in corners:
        codes, light, _ = curves[corner]
        error = records.residual(light, codes)
        upper.plot(light, codes, linewidth=1, label=f"{corner}, residual peak {records.peak(error):+.2f} LSB")
        lower.plot(light, error, linewidth=0.6)

    upper.set_ylabel("code")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=7)
    lower.set_xlabel("photodiode drop (mV)")
    lower.set_ylabel("residual (LSB)")
    lower.axhline(0, color="black", linewidth=0.5)
    lower.grid(True, linewidth=0.3)
    save(figure, picture)
    return curves


# ----------------------------------------------------------------------------
# Offset before and after trim
# ----------------------------------------------------------------------------

def offset_data(folder, corners=records.CORNERS, limits=LIMITS):
    return (records.offset_record(Path(folder) / "offset_samples.csv", corners),
            records.limit(limits, "offset_trimmed"))


def offset_plot(folder, picture, corners=records.CORNERS, limits=LIMITS):
    samples, limit_mv = offset_data(folder, corners, limits)

    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE)
    for corner in corners:
        untrimmed = sorted(values["untrimmed_mv"] for _, values in samples[corner])
        trimmed = sorted(values["trimmed_mv"] for _, values in samples[corner])
        ranks = range(1, len(untrimmed) + 1)
        spread = f", sigma {statistics.stdev(untrimmed):.2f} mV" if len(untrimmed) > 1 else ""
        before.plot(ranks, untrimmed, marker=".", linewidth=0.8, label=f"{corner}{spread}")
        after.plot(ranks, trimmed, marker=".", linewidth=0.8, label=f"{corner}, worst {trimmed[-1]:.2f} mV")

    count = len(samples[corners[0]])
    before.set_title("before trim", fontsize=9)
    before.set_ylabel("offset at the ramp (mV)")
    after.set_title("after trim, magnitude", fontsize=9)
    after.axhline(limit_mv, color="red", linestyle="--", linewidth=0.8, label=f"limit {limit_mv:g} mV")
    worst = max(values["trimmed_mv"] for corner in corners for _, values in samples[corner])
    after.set_ylim(0, 1.2 * max(limit_mv, worst))
    for axes in (before, after):
        axes.set_xlabel(f"sample, sorted ({count} a corner)")
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6)
    save(figure, picture)
    return samples


# ----------------------------------------------------------------------------
# Noise contributions
# ----------------------------------------------------------------------------

def noise_data(folder, corners=records.CORNERS, limits=LIMITS):
    return (records.noise_record(Path(folder) / "noise.csv", corners),
            records.limit(limits, "readout_noise"))


def noise_plot(folder, picture, corners=records.CORNERS, limits=LIMITS):
    noise, limit_uv = noise_data(folder, corners, limits)

    figure, (readout, reset) = plt.subplots(1, 2, sharey=True, figsize=SIZE,
                                           gridspec_kw={"width_ratios": [3, 1]})
    width = 0.8 / len(NOISE_PARTS)
    for index, (name, label) in enumerate(NOISE_PARTS):
        positions = [place + (index - (len(NOISE_PARTS) - 1) / 2) * width for place in range(len(corners))]
        readout.bar(positions, [noise[corner][name] for corner in corners], width, label=label,
                    hatch="//" if name == "readout_uv" else None)
    readout.axhline(limit_uv, color="red", linestyle="--", linewidth=0.8, label=f"limit {limit_uv:g} uV")
    readout.set_title("readout, column-referred", fontsize=9)
    readout.set_ylabel("noise (uV rms)")
    readout.legend(fontsize=6, loc="upper left", ncols=2)

    reset.bar(range(len(corners)), [noise[corner]["reset_uv"] for corner in corners], 0.6, color="gray")
    reset.set_title("pixel reset", fontsize=9)
    highest = max(max(noise[corner].values()) for corner in corners)
    reset.set_ylim(0, 1.35 * max(limit_uv, highest))
    for axes in (readout, reset):
        axes.set_xticks(range(len(corners)), corners, fontsize=7)
        axes.grid(True, axis="y", linewidth=0.3)
    reset.tick_params(axis="x", labelrotation=30)
    save(figure, picture)
    return noise


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = {
    "transfer":       (transfer_data, transfer_plot),
    "offset_samples": (offset_data,   offset_plot),
    "noise":          (noise_data,    noise_plot),
}


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("plots", nargs="*", help=f"plots to draw ({', '.join(PLOTS)}), all by default")
    parser.add_argument("--records", default="doc/records", help="folder of the records")
    parser.add_argument("--out", default="doc/plots", help="folder of the pictures")
    parser.add_argument("--corners", default=",".join(records.CORNERS))
    arguments = parser.parse_args(argv)
    chosen = arguments.plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    corners = tuple(corner.strip() for corner in arguments.corners.split(",") if corner.strip())
    folder, out = Path(arguments.records), Path(arguments.out)

    # Every record is read before any picture is drawn, so a bad one leaves
    # the committed pictures as they were.
    failed = False
    for name in chosen:
        try:
            PLOTS[name][0](folder, corners)
        except records.RecordError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    for name in chosen:
        PLOTS[name][1](folder, out / f"{name}.png", corners)
        print(f"wrote {out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
