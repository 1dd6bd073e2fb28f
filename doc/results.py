# prints the README's table of results from spec/values.csv of the last `signoff run signoff/revel.toml`
# usage: python3 doc/results.py [--rst] [COMMIT the run was made at]
#        python3 doc/results.py --pending, the datasheet's table of rows not met, from signoff/pending
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "revel" / "spec" / "values.csv"


def rows():
    found = []
    for name in ("revel.limits.toml", "revel.toml"):
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return found


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "revel.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def values():
    table = {}
    with open(VALUES, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0].rstrip(",")
            table.setdefault((record["row"], corner), []).append((record["where"], float(record["value"])))
    return table


def printed(row, corner):
    """The row's figure as its bench printed it at one corner. values.csv leaves out a row whose
    bench gave no value at some corner, so such a row's other corners are read from the run folder."""
    bench, name = row["figure"].split(".")
    suffix = "".join(f"_{key}_{value:g}" for key, value in sorted(row.get("at", {}).items()))
    folder = VALUES.parent / bench / f"{corner}{suffix}"
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.exists():
            for line in reversed(path.read_text(errors="replace").splitlines()):
                words = line.split()
                if len(words) == 3 and words[0] == name and words[1] == "=":
                    return [(corner, float(words[2]))]
    return None


def cell(found):
    if found is None:
        return "no value"
    if len(found) == 1:
        where, value = found[0]
        if "sigma of" in where:
            return f"sigma {value:.4g} ({where.split('sigma of ')[1]})"
        return f"{value:.6g}"
    numbers = [value for _, value in found]
    return f"{min(numbers):g} to {max(numbers):g} ({len(numbers)} samples)"


def limit(row):
    bound = f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"
    return f"{bound} {row.get('unit', '')}".strip() + (" (stretch)" if row.get("stretch") else "")


def lines(names, table):
    benches = {bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "revel.toml").read_text())["bench"]}
    for row in rows():
        if row["figure"].split(".")[0] not in benches:
            yield [row["name"], limit(row)] + ["bench not built"] * len(names)
            continue
        allowed = ["tt"] if "samples" in row else row.get("corners", names)
        yield [row["name"], limit(row)] + [cell(table.get((row["name"], corner)) or printed(row, corner))
                                           if corner in allowed else "-" for corner in names]


def pending():
    """signoff/pending as a reStructuredText list-table: each row's name and its reason."""
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n     - Best figure and reason")
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise SystemExit(f"signoff/pending: no reason on the row {key}")
        print(f"   * - {key.split(':')[-1]} ({key.split(':')[0]})\n     - {reason.strip()}")
    return 0


def main():
    arguments = sys.argv[1:]
    if "--pending" in arguments:
        return pending()
    markup = "rst" if "--rst" in arguments else "markdown"
    arguments = [argument for argument in arguments if argument != "--rst"]
    revision = arguments[0] if arguments else "HEAD"
    commit = subprocess.run(["git", "rev-parse", "--short", revision], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    names = corners()
    table = values()
    print(f"From `signoff run signoff/revel.toml` at commit {commit}, with pulse_core extracted from its layout "
          f"(capacitance) and clock_rx, ctrl_filter and pad_bias as schematics. Each cell is the figure that its "
          f"bench printed at the corner of its column; rows ending in _hot run at ss, 1.08 V, 85 C and rows "
          f"ending in _tt_low at tt, 1.08 V, 85 C.\n")
    header = ["Row", "Limit"] + names
    if markup == "markdown":
        print("| " + " | ".join(header) + " |")
        print("|---|---|" + "---|" * len(names))
        for line in lines(names, table):
            print("| " + " | ".join(line) + " |")
        return 0

    # the datasheet is reStructuredText, where a list-table needs no column widths
    print(".. list-table::\n   :header-rows: 1\n")
    for line in [header] + list(lines(names, table)):
        print("   * - " + "\n     - ".join(line))
    return 0


if __name__ == "__main__":
    sys.exit(main())
