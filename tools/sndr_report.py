"""Table and plots of the model's SNDR over the sndr bench's samples at each corner.

Reads the logs that `make sndr` leaves in build/sndr/CORNER and, given
--spectrum and --histogram, generates doc/sndr_spectrum.png and
doc/sndr_histogram.png.
"""

import argparse
import glob
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hogbit import model_run, spectrum  # noqa: E402
from hogbit.measure import MeasureError  # noqa: E402

FIGURES = {
    "reset": r"^# sndr_reset_db (\S+)$",
    "calibrated": r"^sndr_db = (\S+)$",
    "gain": r"^gain_db = (\S+)$",
    "alpha": r"^alpha = (\S+)$",
    "cpu": r"^# cpu_s (\S+)$",
}


def read_sample(path):
    text = open(path).read()
    sample = {}
    for name, pattern in FIGURES.items():
        found = re.search(pattern, text, flags=re.MULTILINE)
        if not found:
            raise MeasureError(f"{path}: no {name} figure")
        sample[name] = float(found.group(1))
    return sample


def read_corner(folder, corner, count):
    """Every sample of one corner, in seed order; all count of them must be there."""
    logs = glob.glob(os.path.join(folder, corner, "spec", "sndr", f"{corner}_sample_*", "command.log"))
    numbered = sorted((int(re.search(r"_sample_(\d+)", path).group(1)), path) for path in logs)
    if [number for number, _ in numbered] != list(range(1, count + 1)):
        raise MeasureError(f"{corner}: found samples {[number for number, _ in numbered]}, not 1 to {count}")
    return [read_sample(path) for _, path in numbered]


def table(results):
    header = ["Corner", "Before, median", "Before, worst", "After, median", "After, worst",
              "Gain, median", "Alpha, median", "CPU s, median"]
    rows = []
    for corner, samples in results.items():
        reset = [sample["reset"] for sample in samples]
        calibrated = [sample["calibrated"] for sample in samples]
        rows.append([corner, f"{statistics.median(reset):.2f}", f"{min(reset):.2f}",
                     f"{statistics.median(calibrated):.2f}", f"{min(calibrated):.2f}",
                     f"{statistics.median(sample['gain'] for sample in samples):.2f}",
                     f"{statistics.median(sample['alpha'] for sample in samples):.4f}",
                     f"{statistics.median(sample['cpu'] for sample in samples):.1f}"])
    widths = [max(len(line[index]) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def plot_spectrum(codes_path, corner, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = model_run.read_codes(codes_path, spectrum.RECORD_LENGTH)
    power = spectrum.power_spectrum(codes)
    full_scale = 1024 ** 2 / 8
    decibels = [10 * math.log10(max(value, 1e-20) / full_scale) for value in power]
    frequency = [index / spectrum.RECORD_LENGTH for index in range(len(power))]
    figure, axes = pyplot.subplots(figsize=(7, 3.5))
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("Frequency / sample rate")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(0, 0.5)
    axes.set_title(f"Calibrated model at {corner}, draw 1: SNDR {spectrum.sndr_db(codes):.2f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_histogram(results, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    reset = [sample["reset"] for samples in results.values() for sample in samples]
    calibrated = [sample["calibrated"] for samples in results.values() for sample in samples]
    low = min(reset + calibrated + [57.0])
    high = max(reset + calibrated)
    bins = [low + (high - low) * index / 30 for index in range(31)]
    figure, axes = pyplot.subplots(figsize=(7, 3.5))
    axes.hist(reset, bins=bins, alpha=0.6, label="reset weights")
    axes.hist(calibrated, bins=bins, alpha=0.6, label="calibrated")
    axes.axvline(57.0, color="black", linewidth=0.8, linestyle="--", label="limit, 57 dB")
    axes.set_xlabel("SNDR (dB)")
    axes.set_ylabel("Draws")
    axes.set_title(f"Model SNDR, {len(reset)} draws over {', '.join(results)}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--spectrum", help="PNG of the first corner's first calibrated spectrum")
    parser.add_argument("--histogram", help="PNG of SNDR before and after calibration")
    options = parser.parse_args()
    try:
        results = {corner: read_corner(options.folder, corner, options.samples) for corner in options.corners}
        print(table(results))
        if options.spectrum:
            first = options.corners[0]
            plot_spectrum(os.path.join(options.folder, first, "spec", "sndr", f"{first}_sample_1",
                                       "calibrated_codes.txt"), first, options.spectrum)
        if options.histogram:
            plot_histogram(results, options.histogram)
    except (MeasureError, OSError) as error:
        print(f"sndr_report: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
