# ngspice runs for the benches

import concurrent.futures
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = ["cells/nelquad.spice", "cells/coil.spice", "cells/serload.spice"]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|no such vector|"
                    r"could not find|unknown subckt|not found", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    # CPU seconds of an ngspice run that failed, so that a bench that repeats it can count them
    cpu = 0.0


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: int
    header: Path
    netlist: Path
    folder: Path


def corner():
    """The corner that signoff hands to a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise SimulationError("run under signoff: " + ", ".join(missing) + " not set")
    here = Corner(name=os.environ["SIGNOFF_CORNER"],
                  vdd=float(os.environ["SIGNOFF_VDD"]),
                  temp=float(os.environ["SIGNOFF_TEMP"]),
                  seed=int(os.environ.get("SIGNOFF_SEED") or 0),
                  header=Path(os.environ["SIGNOFF_HEADER"]),
                  netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                  folder=Path(os.environ["SIGNOFF_DIR"]))
    for path in (here.header, here.netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    _spiceinit(here.folder)
    return here


def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise SimulationError(f"{kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def jobs():
    return max(1, int(os.environ.get("NQ_JOBS", "4")))


# Machine-wide limit on ngspice runs, shared by every bench that signoff starts side by side.
# signoff runs as many benches at once as there are cores, and each bench runs up to NQ_JOBS decks,
# so without it about three ngspice runs shared each core. The same tuning deck took 16.1 CPU seconds
# a run with eight copies at once on the eight cores and 17.9 s with 24, and 13.9 s with four.

def slot_count():
    return max(1, int(os.environ.get("NQ_SLOTS") or os.cpu_count() or 1))


def slot_folder():
    return Path(tempfile.gettempdir()) / f"nelquad-slots-{os.getuid()}"


def try_slot(folder, count):
    """An open, locked slot file, or None when all count slots are held.

    The lock goes with the file, so a run that dies frees its slot.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"slot{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def slot():
    """Hold one of the machine's ngspice slots, waiting until one is free."""
    folder, count = slot_folder(), slot_count()
    handle = try_slot(folder, count)
    while handle is None:
        time.sleep(0.5)
        handle = try_slot(folder, count)
    try:
        yield
    finally:
        handle.close()


def deck(here, title, body, vectors, stop, step, start=0.0, options=""):
    """A transient deck on the corner's header and cells.

    vectors maps each output name to an ngspice expression (v(x.node), i(vsupply), ...).
    """
    includes = [f".include {here.header}", f".include {here.netlist}"]
    includes += [f".include {ROOT / model}" for model in MODELS]
    probes = sorted(set(re.findall(r"[vi]\([^()]+\)", " ".join(vectors.values()))))
    lets = [f"let {name} = {expression}" for name, expression in vectors.items()]
    return "\n".join([
        f"* {title}",
        *includes,
        ".option method=trap reltol=1e-4 rshunt=1e12",
        # a value repeated on one line keeps its first, so a bench's own options get their own line
        *([".option " + options] if options else []),
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}",
        *lets,
        "wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def run(here, name, text):
    """Run one deck in the corner's folder; returns the waveforms by vector name and CPU seconds."""
    data = here.folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    _, cpu = _ngspice(here, name, text.replace("{data}", data.name))
    return read(data), cpu


def run_scalars(here, name, text, names):
    """Run a deck that prints 'name = value' lines; returns those values and CPU seconds."""
    output, cpu = _ngspice(here, name, text)
    values = {}
    for key in names:
        found = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{name}: {len(found)} values of {key}; see {name}.log")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise SimulationError(f"{name}: {key} = {found[0]!r} is not a number") from None
        if not np.isfinite(values[key]):
            raise SimulationError(f"{name}: {key} is not finite")
    return values, cpu


def _ngspice(here, name, text):
    """Run ngspice on a deck in the corner's folder; returns its output and CPU seconds."""
    log = here.folder / f"{name}.log"
    source = here.folder / f"{name}.cir"
    source.write_text(text)
    with slot():
        progress(f"{name}: started")
        began = time.monotonic()
        with log.open("w") as handle:
            process = subprocess.Popen(["ngspice", "-b", source.name], cwd=here.folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"{name}: ended after {time.monotonic() - began:.0f} s ({cpu:.0f} s of CPU)")
    output = log.read_text(errors="replace")
    found = ERRORS.search(output)
    if process.returncode != 0 or found:
        where = found.group(0) if found else f"exit {process.returncode}"
        error = SimulationError(f"{name}: ngspice failed ({where}); see {log}")
        error.cpu = cpu
        raise error
    return output, cpu


def read(path):
    """Columns of a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: no data written")
    with path.open() as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[0] < 3 or values.shape[1] != len(names) or names[0] != "time":
        raise SimulationError(f"{path.name}: {values.shape} values for {len(names)} names")
    # drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate([[True], np.diff(values[:, 0]) > 0])
    if np.any(np.diff(values[keep, 0]) <= 0):
        raise SimulationError(f"{path.name}: time runs backwards")
    return {key: values[keep, column] for column, key in enumerate(names)}


def run_all(here, decks):
    """Run several decks side by side, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {name: pool.submit(run, here, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def report(name, value, digits=6):
    """Print a figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"{name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def progress(text):
    """A progress line on stderr, and in the file named by NQ_PROGRESS when make watches the run.

    signoff writes a bench's output to its run log alone, so make follows this file instead.
    """
    print(f"# {text}", file=sys.stderr, flush=True)
    watched = os.environ.get("NQ_PROGRESS")
    if watched:
        bench = Path(sys.argv[0]).stem or "bench"
        where = os.environ.get("SIGNOFF_CORNER", "")
        if os.environ.get("SIGNOFF_SEED"):
            where += f" seed {os.environ['SIGNOFF_SEED']}"
        stamp = time.strftime("%H:%M:%S")
        with open(watched, "a") as handle:
            handle.write(f"{stamp} {bench} {where}: {text}\n")
