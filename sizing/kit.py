# ------------------------------------------------------------------------------
# kit.py  corners, model sections and ngspice runs
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt",      "tt", 27.0, 1.80),
    Corner("ss_cold", "ss",  0.0, 1.71),
    Corner("ff_hot",  "ff", 70.0, 1.89),
)}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MAX_JOBS = 2
RUN_TIMEOUT = 600
MAX_LIB_DEPTH = 4


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------
def corner(name):
    if name not in CORNERS:
        raise SizingError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = os.environ.get("PDK", "sky130A")
    path = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"model library {path} not found")
    return path


def section_lines(library, section, depth=0):
    """Flatten one .lib section into absolute .include lines and its own .param lines.

    A plain `.lib FILE tt` makes ngspice parse every section of the file, which costs
    about 10 s a run, while the flattened section loads in well under a second.
    """
    if depth > MAX_LIB_DEPTH:
        raise SizingError(f"sections nest deeper than {MAX_LIB_DEPTH} levels at {library}")
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise SizingError(f"cannot read model library {library}: {error}") from None
    pattern = rf"^\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^\.endl\b"
    match = re.search(pattern, text, re.M | re.S | re.I)
    if not match:
        raise SizingError(f"section {section!r} not found in {library}")

    lines = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib":
            lines += section_lines(Path(library).parent / words[1], words[2], depth + 1)
        elif keyword in (".include", ".inc"):
            path = Path(library).parent / words[1]
            if not path.is_file():
                raise SizingError(f"{library} section {section} includes missing {path}")
            lines.append(f".include {path}")
        else:
            lines.append(line.strip())
    return lines


def deck_header(title, corner):
    return [f"* {title}", *section_lines(model_library(), corner.section), f".temp {corner.temp:g}"]


def junctions(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def run_ngspice(folder, deck, output):
    """Run one deck in batch in its own folder and return the path of its data file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    data = folder / output
    data.unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice in {folder} ran longer than {RUN_TIMEOUT} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    if result.returncode != 0 or not data.is_file():
        raise SizingError(f"ngspice failed in {folder} (exit {result.returncode}), see ngspice.log")
    return data


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale, returned under the name 'scale'.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read simulator data {path}: {error}") from None
    if len(lines) < 2:
        raise SizingError(f"{path} holds no data rows")

    header = lines[0].split()
    if header[1:] != list(names):
        raise SizingError(f"{path} has columns {header[1:]}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SizingError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SizingError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path} holds a value that is not finite")
    return {"scale": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(names)}}


def run_all(tasks, jobs):
    """Call every task with at most `jobs` of them (and so ngspice processes) at once."""
    if not 1 <= jobs <= MAX_JOBS:
        raise SizingError(f"jobs must be 1 to {MAX_JOBS}, not {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]
