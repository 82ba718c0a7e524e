import os
import re
import sys
from pathlib import Path

import numpy

SAMPLE = re.compile(r"tt_sample_(\d+)")
FIGURE = re.compile(r"^freq_mhz = (\S+)$")
# bins of the histogram, in percent of the mean
BIN_PCT = 0.05
WIDTH, HEIGHT, MARGIN = 640, 360, 48


class ReportError(ValueError):
    pass


def sample_frequencies(folder):
    """freq_mhz of every sample folder under FOLDER, by sample number."""
    samples = {}
    for path in Path(folder).iterdir():
        match = SAMPLE.fullmatch(path.name)
        if match:
            samples[int(match[1])] = path / "post.log"
    if not samples:
        raise ReportError(f"{folder}: no tt_sample_N folder")
    values, lacking = {}, []
    for number, path in sorted(samples.items()):
        found = []
        if path.exists():
            found = [FIGURE.match(line)[1] for line in path.read_text(errors="replace").splitlines()
                     if FIGURE.match(line)]
        try:
            if len(found) != 1:
                raise ValueError
            values[number] = float(found[0])
            if not numpy.isfinite(values[number]) or values[number] <= 0:
                raise ValueError
        except ValueError:
            lacking.append(number)
    if lacking:
        shown = ", ".join(str(number) for number in lacking[:10])
        raise ReportError(f"{folder}: {len(lacking)} of {len(samples)} samples give no single "
                          f"positive freq_mhz line (samples {shown})")
    if sorted(values) != list(range(1, len(values) + 1)):
        raise ReportError(f"{folder}: sample numbers are not 1 to {len(values)}")
    return numpy.array([values[number] for number in sorted(values)])


def statistics(values):
    if values.size < 2:
        raise ReportError(f"{values.size} sample, at least 2 are needed")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"samples": values.size, "mean_mhz": mean, "sigma_mhz": sigma,
            "sigma_over_mean": sigma / mean, "least_mhz": float(values.min()),
            "greatest_mhz": float(values.max())}


def histogram_svg(values, mean):
    deviation = 100.0 * (values / mean - 1.0)
    low = BIN_PCT * numpy.floor(deviation.min() / BIN_PCT)
    high = BIN_PCT * (numpy.floor(deviation.max() / BIN_PCT) + 1)
    edges = numpy.arange(low, high + 0.5 * BIN_PCT, BIN_PCT)
    counts, edges = numpy.histogram(deviation, edges)
    plot_width, plot_height = WIDTH - 2 * MARGIN, HEIGHT - 2 * MARGIN
    bar = plot_width / counts.size
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             "<!-- written by spec/mc_report.py in make mc -->",
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']
    for index, count in enumerate(counts):
        height = plot_height * count / counts.max()
        parts.append(f'<rect x="{MARGIN + index * bar:.2f}" y="{HEIGHT - MARGIN - height:.2f}" '
                     f'width="{bar * 0.9:.2f}" height="{height:.2f}" fill="steelblue"/>')
    parts += [f'<line x1="{MARGIN}" y1="{HEIGHT - MARGIN}" x2="{WIDTH - MARGIN}" '
              f'y2="{HEIGHT - MARGIN}" stroke="black"/>',
              f'<text x="{MARGIN}" y="{HEIGHT - MARGIN + 16}">{edges[0]:+.2f}%</text>',
              f'<text x="{WIDTH - MARGIN}" y="{HEIGHT - MARGIN + 16}" text-anchor="end">'
              f'{edges[-1]:+.2f}%</text>',
              f'<text x="{WIDTH / 2}" y="{HEIGHT - 12}" text-anchor="middle">frequency against '
              f'the mean of {values.size} samples, bins of {BIN_PCT}%</text>',
              f'<text x="{MARGIN}" y="{MARGIN - 12}">highest bin {counts.max()} samples</text>',
              "</svg>"]
    return "\n".join(parts) + "\n"


def report_text(figures, folder):
    rows = [("Samples", f"{figures['samples']}"),
            ("Mean", f"{figures['mean_mhz']:.5f} MHz"),
            ("Sigma", f"{1e3 * figures['sigma_mhz']:.3f} kHz"),
            ("Sigma/mean", f"{100 * figures['sigma_over_mean']:.4f}%"),
            ("Least", f"{figures['least_mhz']:.5f} MHz"),
            ("Greatest", f"{figures['greatest_mhz']:.5f} MHz")]
    lines = ["Mismatch of the oscillator frequency", "=" * 36, "",
             "``make mc`` writes this page and ``histogram.svg`` beside it with "
             f"``spec/mc_report.py``, from the runs in ``{folder}``, one run of the ``mc`` bench "
             "per mismatch sample at tt and 27 °C on the schematic.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    for name, value in rows:
        lines += [f"   * - {name}", f"     - {value}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: mc_report.py RUNS_FOLDER REPORT_FOLDER", file=sys.stderr)
        return 2
    runs, target = arguments
    try:
        values = sample_frequencies(runs)
        figures = statistics(values)
    except (ReportError, OSError) as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1
    os.makedirs(target, exist_ok=True)
    Path(target, "report.rst").write_text(report_text(figures, runs))
    Path(target, "histogram.svg").write_text(histogram_svg(values, figures["mean_mhz"]))
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
