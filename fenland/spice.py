# ============================================================================
# spice.py  running a whole-circuit deck with the restart library
# ============================================================================
"""Runs the long transients of the whole modulator in ngspice.

The whole-circuit benches (modulator, startup) are command benches: they fill
a plain deck from benches/, write their own .spiceinit, and run ngspice in
their folder. The .spiceinit loads the kit's compiled models with one change:
in place of the kit's psp103.osdi and r3_cmc.osdi it loads the restart
libraries in build/restart (restart/restart.c, built by `make restart`), which
open the kit's libraries unchanged and make ngspice retry a rejected time step
from the last accepted point instead of from the failed Newton iterate. The
libraries print their restore counts to the log when ngspice exits, and run()
returns those of the MOS library.
"""

import os
import pathlib
import re
import string
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESTART = ROOT / "build" / "restart" / "psp103_restart.osdi"
KIT_MODEL = "psp103.osdi"

# every wrapped model of the kit: its file, its restart library, and the
# variable that tells the library where the kit's file is
WRAPPED = {
    "psp103.osdi": (RESTART, "FENLAND_KIT_OSDI"),
    "r3_cmc.osdi": (ROOT / "build" / "restart" / "r3_cmc_restart.osdi", "FENLAND_KIT_OSDI_R3"),
}

# ngspice 45 gives up on a transient time step after the load and solve of
# iteration 101, without taking its result; the restart library writes the
# accepted point back after the last load of that iteration, so an attempt
# that converges is never touched. The limit is not itl4 (10 by default):
# with itl4 = 20 or itl1 = 30, attempts still ran to 35 and 42 iterations and
# gave up at 101 (design notes, "Stopped whole-circuit transients").
RESTORE_FROM = 101

RESISTOR_COUNTS = re.compile(r"^restart r3_cmc: \d+ attempts", re.MULTILINE)
COUNTS = re.compile(r"^restart: (\d+) attempts, (\d+) restored after a rejected step, "
                    r"(\d+) restored at the end of iteration (\d+) or later$", re.MULTILINE)


class SimulationError(RuntimeError):
    """A deck that could not be written, run or completed."""


def kit_osdi_folder(header):
    """The kit's folder of compiled models, from the .lib line of the header."""
    text = pathlib.Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"{header} names no cornerMOSlv.lib")
    folder = pathlib.Path(match.group(1)) / "osdi"
    if not (folder / KIT_MODEL).is_file():
        raise SimulationError(f"the kit has no {folder / KIT_MODEL}")
    return folder


def write_spiceinit(folder, header, restart=True):
    """Write .spiceinit in folder; return the environment ngspice needs.

    With restart=False the kit's own compiled models are loaded, as plain
    decks through signoff do.
    """
    osdi = kit_osdi_folder(header)
    environment = dict(os.environ)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    for path in sorted(osdi.glob("*.osdi")):
        if restart and path.name in WRAPPED:
            library, variable = WRAPPED[path.name]
            if not library.is_file():
                raise SimulationError(f"{library} is missing: run `make restart` first")
            lines.append(f"osdi {library}")
            environment[variable] = str(path)
        else:
            lines.append(f"osdi {path}")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment["FENLAND_RESTART_ITER"] = str(RESTORE_FROM)
    return environment


def fill(template, **values):
    """The text of a deck template with its ${names} filled.

    A bare name is a template in benches/.
    """
    path = pathlib.Path(template)
    if len(path.parts) == 1:
        path = ROOT / "benches" / template
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the deck template {path}: {error}") from error
    try:
        return string.Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{template}: cannot fill {error}") from error


def restore_counts(log):
    """The restart library's counts from an ngspice log, or None."""
    match = COUNTS.search(log)
    if not match:
        return None
    attempts, rejected, iteration, first = (int(value) for value in match.groups())
    return {"attempts": attempts, "rejected": rejected, "iteration": iteration,
            "from_iteration": first}


def check_log(log, restart=True):
    """Raise unless an ngspice log shows a finished run; return the counts.

    A transient that aborted or stopped fails, and with the restart library
    so does a log without its counts.
    """
    for sign in ("simulation(s) aborted", "timestep too small", "transient op"):
        if sign in log.lower():
            raise SimulationError(f"the transient stopped ('{sign}')")
    counts = restore_counts(log)
    if restart and (counts is None or not RESISTOR_COUNTS.search(log)):
        raise SimulationError("a restart library printed no counts")
    return counts


def run(folder, deck, environment, restart=True):
    """Run ngspice in batch mode on folder/deck; return the restore counts."""
    folder = pathlib.Path(folder)
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    try:
        return check_log(log, restart)
    except SimulationError as error:
        raise SimulationError(f"{error}, see {log_path}") from error


def signoff_settings(bench, *names):
    """The SIGNOFF_* variables that signoff gives a command bench, by name.

    A bench run without one of them stops with a message naming it.
    """
    values = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise SystemExit(f"{bench}: SIGNOFF_{name} is not set")
        values[name.lower()] = value
    return values


def simulate(folder, template, header, restart=True, **values):
    """Fill benches/template, write it and .spiceinit in folder, and run it.

    The deck is written as folder/<bench>.sp, where template is named
    <bench>_deck.sp. Returns the restore counts (None with restart=False).
    """
    folder = pathlib.Path(folder)
    deck = pathlib.Path(template).name.replace("_deck.sp", ".sp")
    (folder / deck).write_text(fill(template, header=header, root=ROOT, **values))
    environment = write_spiceinit(folder, header, restart=restart)
    return run(folder, deck, environment, restart=restart)
