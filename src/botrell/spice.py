"""ngspice runs in a folder of their own, with the kit's compiled models and one thread."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
HANG = 900


class SpiceError(RuntimeError):
    """A simulation that did not run, or whose output cannot be read."""


def subcircuit(text, name):
    """(port words, element lines) of .subckt NAME in a netlist's text, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise ValueError(f"no .subckt {name}")
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[n], re.I)), None)
    if end is None:
        raise ValueError(f".subckt {name} has no .ends")
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    return lines[start].split()[2:], body


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")


def corner_header(process, temp, mismatch=False, seed=None):
    """Model cards of one MOS corner, for runs that signoff does not set up."""
    library = f"mos_{process}" + ("_mismatch" if mismatch else "")
    lines = [f"* {process} {temp} C", f".lib {kit() / 'models/cornerMOSlv.lib'} {library}", f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def spiceinit():
    folder = kit() / "osdi"
    missing = [name for name in OSDI if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"{missing[0]} is not in {folder}")
    return "set num_threads=1\n" + "".join(f"osdi {folder / name}\n" for name in OSDI)


def run(folder, name, deck, timeout=HANG):
    """Run one deck in batch mode in folder; returns its log. A non-zero exit or an error line fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}.sp did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log.txt").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {name}.sp in {folder}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or re.search(r"simulation\(s\) aborted|timestep too small", line, re.IGNORECASE)]
    if errors:
        raise SpiceError(f"{name}.sp: {errors[0].strip()}")
    return log


def number(text):
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text!r}")
    return value


def printed(log, names):
    """Values of 'name = value' lines that ngspice printed (print or meas), each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} is missing from the log or printed more than once")
        values[name] = number(found[0])
    return values


def table(path, count, rows=None):
    """wrdata output of count vectors: the sweep and one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name} cannot be read: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 2 * count or not np.isfinite(data).all():
        raise ValueError(f"{path.name} does not hold {count} finite vectors")
    if rows is not None and data.shape[0] != rows:
        raise ValueError(f"{path.name} holds {data.shape[0]} points, not {rows}")
    sweeps = data[:, 0::2]
    if not np.allclose(sweeps, sweeps[:, :1], rtol=0, atol=1e-12):
        raise ValueError(f"{path.name} has vectors on different sweeps")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]
