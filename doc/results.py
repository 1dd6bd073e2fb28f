# prints the README's table of results from the logs of the last `signoff run signoff/revel.toml`
# usage: python3 doc/results.py [COMMIT the run was made at]
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "revel" / "spec"
FIGURE = re.compile(r"(?m)^([A-Za-z0-9_]+) = (\S+)\s*$")


def rows():
    found = []
    for name in ("revel.limits.toml", "revel.toml"):
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return found


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "revel.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def printed(folder):
    for log in ("command.log", "post.log", "run.log"):
        path = folder / log
        if path.exists():
            return dict(FIGURE.findall(path.read_text(errors="replace")))
    return None


def cell(row, corner):
    bench, figure = row["figure"].split(".", 1)
    if "samples" in row:
        folders = sorted((RUNS / bench).glob(f"{corner}_sample_*"))
    else:
        suffix = "".join(f"_{key}_{value}" for key, value in row.get("at", {}).items())
        folders = [RUNS / bench / f"{corner}{suffix}"]
    values = []
    for folder in folders:
        figures = printed(folder)
        if figures is None:
            return "not run"
        if figure not in figures:
            return "no value"
        values.append(float(figures[figure]))
    if not values:
        return "not run"
    if len(values) == 1:
        return f"{values[0]:g}"
    if row.get("statistic") == "sigma":
        return f"sigma {statistics.stdev(values):.4g} ({len(values)} samples)"
    return f"{min(values):g} to {max(values):g} ({len(values)} samples)"


def limit(row):
    bound = f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"
    return f"{bound} {row.get('unit', '')}".strip() + (" (stretch)" if row.get("stretch") else "")


def main():
    revision = sys.argv[1] if len(sys.argv) > 1 else "HEAD"
    commit = subprocess.run(["git", "rev-parse", "--short", revision], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    names = corners()
    print(f"From `signoff run signoff/revel.toml` at commit {commit}, schematic netlists with estimated "
          f"wire loads. Each cell is the figure that its bench printed at the corner of its column.\n")
    print("| Row | Limit | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for row in rows():
        if row["figure"].split(".")[0] not in {path.name for path in RUNS.iterdir()}:
            cells = ["bench not built"] * len(names)
        else:
            allowed = ["tt"] if "samples" in row else row.get("corners", names)
            cells = [cell(row, corner) if corner in allowed else "-" for corner in names]
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    sys.exit(main())
