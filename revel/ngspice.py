import os
import re
import subprocess
import warnings
from pathlib import Path

import numpy


class SimulationError(RuntimeError):
    pass


ROOT = Path(__file__).resolve().parent.parent
ERROR_LINE = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix)", re.I | re.M)


def environment():
    """Corner header, cell netlist and run folder, as signoff hands them to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def deck(title, body, header, netlist, top=True):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {ROOT / 'netlist' / 'revel.spice'}")
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(text, folder, name):
    """Run one deck in batch mode; any ngspice error, a failed measure or a missing output is an error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR_LINE.search(output):
        found = ERROR_LINE.search(output)
        raise SimulationError(f"{path}: ngspice failed ({found[0].strip() if found else 'exit ' + str(done.returncode)})")
    return output


def measures(output, names):
    """Values of named .meas or print results; a measure that failed is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)", output)
        if not found:
            raise SimulationError(f"measure {name} is missing from the ngspice output")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"measure {name} failed: {found[-1]}") from None
    return values


def read_columns(path, count):
    """An ngspice wrdata file: pairs of (x, value) columns, one pair per vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        # an empty file is refused below, not warned about
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = numpy.loadtxt(path, ndmin=2)
    except ValueError as reason:
        raise SimulationError(f"{path} is not a table of numbers ({reason})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} does not hold {count} finite vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]
