# Error histograms of the held-out check and against the kit tables

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

from .characterize import LIMIT_B, SHARES
from .errors import UgrafitError

REFERENCE_MEDIAN_PCT = 25.0
HELDOUT_TEXT = ("cell", "corner", "arc", "state", "figure")
HELDOUT_NUMBERS = ("slew_ps", "load_ff", "model_error_b", "table_error_b")
REFERENCE_TEXT = ("cell", "arc", "table")
REFERENCE_NUMBERS = ("own_ps", "kit_ps")
CORNER_ORDER = ("tt", "ss", "ff")


class HistogramError(UgrafitError):
    pass


def corner_key(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def reference_path(build, corner):
    return Path(build) / "signoff" / "asap7" / "models" / f"reference.{corner}.csv"


# Input files

def read_rows(path, text_columns, number_columns):
    """Rows of a CSV file with the text columns filled and the number columns finite, any other row failing."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path} does not exist")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in text_columns + number_columns if name not in (reader.fieldnames or [])]
        if reader.fieldnames and missing:
            raise HistogramError(f"{path} lacks the columns {missing}")
        for row in reader:
            if None in row or any(row[name] in (None, "") for name in text_columns):
                raise HistogramError(f"{path} line {reader.line_num}: a field is empty or the row has extra fields")
            parsed = {name: row[name] for name in text_columns}
            for name in number_columns:
                try:
                    parsed[name] = float(row[name])
                except (TypeError, ValueError):
                    raise HistogramError(f"{path} line {reader.line_num}: {name} {row[name]!r} is not a number") from None
                if not math.isfinite(parsed[name]):
                    raise HistogramError(f"{path} line {reader.line_num}: {name} is {row[name]}")
            parsed["line"] = reader.line_num
            rows.append(parsed)
    if not rows:
        raise HistogramError(f"{path} holds no rows")
    return rows


def read_heldout(path):
    """Held-out errors in B by corner: model and table values, and the number of distinct direct points."""
    found = {}
    for row in read_rows(path, HELDOUT_TEXT, HELDOUT_NUMBERS):
        for name in ("model_error_b", "table_error_b"):
            if row[name] < 0:
                raise HistogramError(f"{path} line {row['line']}: {name} {row[name]} is negative")
        corner = found.setdefault(row["corner"], {"model": [], "table": [], "points": set(), "rows": []})
        corner["model"].append(row["model_error_b"])
        corner["table"].append(row["table_error_b"])
        corner["rows"].append(row)

        # Count each direct run once, since a worst row repeats the points of its states
        if row["state"] != "worst":
            corner["points"].add((row["cell"], row["arc"], row["state"], row["slew_ps"], row["load_ff"]))
    return found


def read_reference(path):
    """Error in percent of every table entry against the kit's, |own - kit| / |kit|, as signoff takes it.

    The kit's SLVT tables hold negative delays (a slow input into a light load), so the magnitude is
    taken, with signoff's floor of 1 fs.
    """
    rows = read_rows(path, REFERENCE_TEXT, REFERENCE_NUMBERS)
    for row in rows:
        row["error_pct"] = 100 * abs(row["own_ps"] - row["kit_ps"]) / max(abs(row["kit_ps"]), 1e-3)
    return rows


def library_files(build):
    """Liberty files of each corner in BUILD/lib."""
    folder = Path(build) / "lib"
    if not folder.is_dir():
        raise HistogramError(f"{folder} does not exist")
    found = {}
    for corner in sorted(path for path in folder.iterdir() if path.is_dir()):
        files = sorted(corner.glob("*.lib"))
        if files:
            found[corner.name] = files
    return found


def check_reference(path, rows, libraries):
    """Fail on a comparison older than a library of its corner or on other cells than the libraries hold."""
    newest = max(libraries, key=lambda library: library.stat().st_mtime)
    if Path(path).stat().st_mtime < newest.stat().st_mtime:
        raise HistogramError(f"{path} is older than {newest}. Run `signoff run signoff/asap7.toml --only reference` again")
    written = {library.stem for library in libraries}
    compared = {row["cell"] for row in rows}
    if written - compared:
        raise HistogramError(f"{path} has no rows for {sorted(written - compared)}")
    if compared - written:
        raise HistogramError(f"{path} has rows for {sorted(compared - written)}, which have no library in {newest.parent}")


def summary(values):
    """(median, worst) of a list of errors."""
    if not values:
        raise HistogramError("no values to summarise")
    return statistics.median(values), max(values)


def collect(build):
    """Held-out and reference errors of every corner of BUILD, checked."""
    build = Path(build)
    heldout = read_heldout(build / "reports" / "heldout.csv")
    libraries = library_files(build)
    unjudged = sorted(set(libraries) - set(heldout))
    if unjudged:
        raise HistogramError(f"{build / 'lib'} holds libraries at {unjudged}, which have no rows in {build / 'reports' / 'heldout.csv'}")
    reference = {}
    for corner, files in libraries.items():
        path = reference_path(build, corner)
        rows = read_reference(path)
        check_reference(path, rows, files)
        reference[corner] = rows
    return {"heldout": heldout, "reference": reference, "without_libraries": sorted(set(heldout) - set(libraries), key=corner_key)}


# Drawing

def plotting():
    try:
        import matplotlib
    except ImportError:
        raise HistogramError("matplotlib is not installed. Install it with `pip install matplotlib`") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    import matplotlib.ticker
    return matplotlib.pyplot, matplotlib.ticker


def bin_edges(worst, least_top, count):
    top = max(least_top, worst * 1.02)
    return [top * k / count for k in range(count + 1)]


def draw_heldout(path, corner, found):
    plt, ticker = plotting()
    figure, axes = plt.subplots(figsize=(8, 4.5))
    edges = bin_edges(max(found["model"] + found["table"]), 1.1 * LIMIT_B, 44)
    axes.hist([found["model"], found["table"]], bins=edges, label=["compact model", "written table"], color=["tab:blue", "tab:green"])
    axes.axvline(SHARES["model"] * LIMIT_B, color="tab:orange", linestyle=":", label=f"model share {SHARES['model']:g} B")
    axes.axvline(LIMIT_B, color="tab:red", linestyle="--", label=f"bound {LIMIT_B:g} B")
    axes.set_xlabel("error against the direct run (B, the larger of 5% and 2 ps)")
    axes.set_ylabel("values")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.set_title(f"Held-out error at {corner}: {len(found['model'])} values at {len(found['points'])} points")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw_reference(path, corner, rows):
    plt, ticker = plotting()
    errors = [row["error_pct"] for row in rows]
    median, worst = summary(errors)
    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.hist(errors, bins=bin_edges(worst, 1.1 * REFERENCE_MEDIAN_PCT, 50), color="tab:blue", label="table entries")
    axes.axvline(median, color="black", linestyle="-", label=f"median {median:.2f}%")
    axes.axvline(REFERENCE_MEDIAN_PCT, color="tab:red", linestyle="--", label=f"median bound {REFERENCE_MEDIAN_PCT:g}%")
    axes.set_xlabel("error against the kit's table, |own - kit| / |kit| (%)")
    axes.set_ylabel("table entries")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.set_title(f"Error against the kit tables at {corner}: {len(errors)} entries, median {median:.2f}%, worst {worst:.2f}%")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Summary

def summary_text(collected, command):
    lines = ["# Error histograms", "", f"Made by `{command}`.", "",
             "## Held-out error", "",
             f"Errors in units of B, the larger of 5% and 2 ps. The bound is {LIMIT_B:g} B and the model's share {SHARES['model']:g} B. "
             "A point is one direct run, and a value one figure at one point, a worst row included.", "",
             "| corner | points | values | model median (B) | model worst (B) | table median (B) | table worst (B) | file |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in sorted(collected["heldout"], key=corner_key):
        found = collected["heldout"][corner]
        model_median, model_worst = summary(found["model"])
        table_median, table_worst = summary(found["table"])
        lines.append(f"| {corner} | {len(found['points'])} | {len(found['model'])} | {model_median:.3f} | {model_worst:.3f} "
                     f"| {table_median:.3f} | {table_worst:.3f} | heldout_{corner}.png |")
    lines += ["", "## Against the kit tables", "",
              f"Errors in percent of the kit's value, from signoff's reference comparison. The bound is {REFERENCE_MEDIAN_PCT:g}% on the median.",
              "", "| corner | entries | median (%) | worst (%) | file |", "|---|---|---|---|---|"]
    for corner in sorted(collected["reference"], key=corner_key):
        median, worst = summary([row["error_pct"] for row in collected["reference"][corner]])
        lines.append(f"| {corner} | {len(collected['reference'][corner])} | {median:.2f} | {worst:.2f} | reference_{corner}.png |")
    if collected["without_libraries"]:
        lines += ["", f"No library was written at {', '.join(collected['without_libraries'])}, so there is no comparison with the kit there."]
    return "\n".join(lines) + "\n"


def run(build, command="python3 -m ugrafit.histograms", log=print):
    """Draw every histogram of BUILD and write BUILD/reports/histograms.md, returning the files written."""
    collected = collect(build)
    plotting()
    folder = Path(build) / "reports"
    written = []
    for corner in sorted(collected["heldout"], key=corner_key):
        path = folder / f"heldout_{corner}.png"
        draw_heldout(path, corner, collected["heldout"][corner])
        written.append(path)
        log(f"wrote {path}")
    for corner in sorted(collected["reference"], key=corner_key):
        path = folder / f"reference_{corner}.png"
        draw_reference(path, corner, collected["reference"][corner])
        written.append(path)
        log(f"wrote {path}")
    for corner in collected["without_libraries"]:
        log(f"no library at {corner}, so no histogram against the kit there")
    path = folder / "histograms.md"
    path.write_text(summary_text(collected, command))
    written.append(path)
    log(f"wrote {path}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ugrafit.histograms")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        run(args.build, command=f"python3 -m ugrafit.histograms --build {args.build}")
    except UgrafitError as error:
        print(f"ugrafit.histograms: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
