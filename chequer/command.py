"""ngspice runs of a command bench: one deck a record, written from a template, run side by side."""

import os
import re
import subprocess
import time
from pathlib import Path

from chequer.record import ROOT

TOKEN = re.compile(r"\$[A-Z][A-Z_]*")
STALLED = re.compile(r"timestep too small", re.IGNORECASE)
# ngspice reports a failed include, a bad model or an aborted analysis on lines such as these
FAILED = re.compile(r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)
GEAR = "method=gear"
POLL_S = 1.0    # between looks at the running decks


class RunError(RuntimeError):
    pass


def render(template, values):
    """The template's text with every $NAME replaced; a name left without a value fails."""
    text = Path(template).read_text()
    # longest names first, so $ROOT never eats the start of a longer name
    for name in sorted(values, key=len, reverse=True):
        text = text.replace("$" + name, str(values[name]))
    left = sorted(set(TOKEN.findall(text)))
    if left:
        raise RunError(f"{template}: no value for {', '.join(left)}")
    return text


def signoff_values():
    """The kit header and the blocks' netlist that signoff wrote for this corner and sample."""
    values = {"ROOT": str(ROOT)}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise RunError(f"{name} is not set or names no file")
        values[name] = path
    return values


def verdict(returncode, log_text):
    """'ok', 'stalled' for a time step too small, or 'failed'."""
    if STALLED.search(log_text):
        return "stalled"
    if returncode != 0 or FAILED.search(log_text):
        return "failed"
    return "ok"


def _poll(process):
    """CPU seconds, user and system, of a run that has ended, from the kernel's accounting; None while it runs."""
    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def _next_ended(running):
    """The name of the first of the running decks to end, and its CPU seconds."""
    while True:
        for name, process in running.items():
            seconds = _poll(process)
            if seconds is not None:
                return name, seconds
        time.sleep(POLL_S)


def _start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def run_records(template, folder, values, records):
    """Run one deck a record at once; a record that stalls is run once more with method=gear.

    records maps each record's name to its own values ($RECORD is set to the name). Returns the
    names of the records that were rerun and the CPU seconds of each record, its rerun included;
    raises RunError when any run fails.
    """
    return run_decks(folder, {name: (template, {**values, **own}) for name, own in records.items()})


def run_decks(folder, decks):
    """As run_records, for records of different templates: decks maps a name to (template, values).

    A record that stalls is rerun with gear as soon as it stops, while the others still run, so a
    stop costs its corner no more than the stopped part and the rerun.
    """
    folder = Path(folder)
    rendered = {name: (template, {**values, "RECORD": name}) for name, (template, values) in decks.items()}
    running = {name: _start(folder, name, render(template, {**value, "METHOD": ""}))
               for name, (template, value) in rendered.items()}

    rerun, failures, cpu = [], [], {name: 0.0 for name in rendered}
    while running:
        name, seconds = _next_ended(running)
        process = running.pop(name)
        cpu[name] += seconds
        log = folder / f"{name}.log"
        result = verdict(process.returncode, log.read_text(errors="replace"))
        if name in rerun:
            if result != "ok":
                failures.append(f"{name} with {GEAR} (exit {process.returncode}, see {log})")
        elif result == "stalled":
            log.rename(folder / f"{name}.stalled.log")
            rerun.append(name)
            template, value = rendered[name]
            running[name] = _start(folder, name, render(template, {**value, "METHOD": GEAR}))
        elif result == "failed":
            failures.append(f"{name} (exit {process.returncode}, see {log})")

    if failures:
        raise RunError("ngspice failed: " + "; ".join(failures))
    return rerun, cpu
