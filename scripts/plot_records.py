"""Plots of the model's records"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("typ", "slow_cold", "fast_hot")


def tables(path):
    """Markdown tables of a record by the heading above each, as rows of cells."""
    found, heading, rows = {}, None, None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            heading, rows = line[3:].strip(), None
        elif line.startswith("|") and heading:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if rows is None:
                rows = found[heading] = [cells]
            elif not set(line) <= set("|-: "):
                rows.append(cells)
    return found


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def columns(rows, names):
    """Numeric columns by header name; a row whose cell is not a number is left out of that column."""
    head, body = rows[0], rows[1:]
    series = {}
    for name in names:
        if name not in head:
            continue
        index = head.index(name)
        points = [(number(row[0]), number(row[index])) for row in body]
        series[name] = [(x, y) for x, y in points if x is not None and y is not None]
    return series


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot_records: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def plot_thd(record):
    rows = tables(record)["THD (dB)"]
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, points in columns(rows, CORNERS).items():
        if points:
            axes.semilogx(*zip(*points), marker="o", label=name)
    axes.axhline(-35, color="grey", linestyle="--", linewidth=1)
    axes.plot([100], [-35], marker="x", color="black", linestyle="none", label="limit, -35 dB at 100 mVpp")
    axes.set_xlabel("input amplitude (mVpp differential)")
    axes.set_ylabel("THD (dB)")
    axes.set_title("Model: THD at 10 kHz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, PLOTS / "thd_amplitude.png")


def plot_trim(record):
    rows = tables(record)["Corner against code"]
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, points in columns(rows, [f"fc {corner} (kHz)" for corner in CORNERS]).items():
        if points:
            axes.plot(*zip(*points), marker=".", label=name.split()[1])
    axes.axhspan(95, 105, color="grey", alpha=0.15, label="100 kHz +-5%")
    axes.set_xlabel("trim code")
    axes.set_ylabel("corner of the model (kHz)")
    axes.set_title("Model: corner against code")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, PLOTS / "fc_code.png")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    drawn = 0
    for name, plot in (("thd_sweep.md", plot_thd), ("trim_search.md", plot_trim)):
        record = RECORDS / name
        if not record.is_file():
            print(f"plot_records: no {record.relative_to(ROOT)} yet, its plot is not drawn")
            continue
        plot(record)
        drawn += 1
    return 0 if drawn else 1


if __name__ == "__main__":
    sys.exit(main())
