"""Running ngspice on a deck the project's command benches write (trim search, model): one thread, the kit's
PDK variables set, a time limit; the log is kept beside the deck."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .errors import MeasureError


def run_ngspice(deck, log, pdk_root, timeout):
    """Run `ngspice -b` on DECK (a Path) in its folder, its output to LOG. Returns (returncode, seconds, log text).
    Raises MeasureError when ngspice is missing or runs longer than TIMEOUT seconds."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        with open(log, "w") as out:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT,
                                  env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran longer than {timeout} s") from None
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the PATH") from None
    return proc.returncode, time.monotonic() - start, log.read_text(errors="replace")


def env_float(name, default=None):
    """The environment variable NAME as a number (signoff's SIGNOFF_* settings); DEFAULT if unset and given."""
    value = os.environ.get(name, "")
    if value == "":
        if default is None:
            raise MeasureError(f"{name} is not set")
        return default
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} = {value!r} is not a number") from None


def run_folder(folder, header, netlist, pdk_root):
    """Check signoff's header and netlist files, make the run folder and put the kit's .spiceinit in it.
    Returns (folder, header, netlist) as resolved Paths."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise MeasureError(f"{init}: no such file (PDK_ROOT?)")
    shutil.copyfile(init, folder / ".spiceinit")
    return folder, header, netlist


def signoff_inputs(args):
    """The run folder, header and netlist of a command bench: --dir/--header/--netlist, else signoff's
    SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. MeasureError if any is missing."""
    folder = args.dir or os.environ.get("SIGNOFF_DIR") or ""
    header = args.header or os.environ.get("SIGNOFF_HEADER") or ""
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or ""
    if not (folder and header and netlist):
        raise MeasureError("set SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (or --dir, --header, --netlist)")
    return folder, header, netlist


def figure_text(value):
    """A figure as printed: integers as they are, other numbers to 6 digits; MeasureError for a non-finite one."""
    if isinstance(value, int) or (hasattr(value, "dtype") and value.dtype.kind in "iu"):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError(f"a figure is not finite ({value})")
    return f"{value:.6g}"


def command_main(module, doc, measure_with, argv=None, options=()):
    """The main() of a command bench: --dir/--header/--netlist (else signoff's variables) and OPTIONS (pairs of
    flags and argparse keywords); measure_with(args, folder, header, netlist) -> (bench, figures). Prints the
    bench's notes on stderr and "name = number" lines, exit 0; on a MeasureError only the reason, exit 1."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=doc.split("\n")[0])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models/temperature/parameters header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells' netlist (default $SIGNOFF_NETLIST)")
    for flags, keywords in options:
        parser.add_argument(*flags, **keywords)
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_inputs(args)
        bench, figures = measure_with(args, folder, header, netlist)
        lines = [f"{name} = {figure_text(value)}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 1
    print("\n".join(bench.notes), file=sys.stderr)
    print("\n".join(lines))
    return 0
