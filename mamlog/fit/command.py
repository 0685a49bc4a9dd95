import subprocess
import time
from pathlib import Path

from mamlog import files
from mamlog.fit import runs, sweeps, table
from mamlog.fit.monomial import FitError
from mamlog.fit.runs import RunError


class FitFailure(RuntimeError):
    pass


def identity():
    """The commit of the working tree, marked when the tree holds changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unversioned tree"
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{changed}"


def main(arguments):
    if arguments.jobs < 1:
        raise FitFailure(f"--jobs {arguments.jobs}: at least one run at a time")
    try:
        every = sweeps.planned()
        chosen = sweeps.select(every, arguments.only)
        if arguments.only and not (arguments.check or arguments.no_run):
            raise FitFailure("--only needs --check or --no-run, because the table holds every sweep")
        if not arguments.no_run:
            executable = runs.ngspice()
            print(f"ngspice: {executable} ({runs.version(executable)})")

        folder = Path(arguments.sweeps)
        started = time.monotonic()
        cpu = None
        if not arguments.no_run:
            cpu = sweeps.run(chosen, folder, arguments.jobs)
        entries = []
        for sweep in chosen:
            entries += table.fit_sweep(sweep, sweeps.read(folder / f"{sweep.name}.csv", sweep))
        elapsed = time.monotonic() - started
    except (sweeps.SweepError, RunError, FitError) as error:
        raise FitFailure(str(error)) from None

    for entry in entries:
        monomial = entry.monomial
        print(f"{monomial.name:40s} max {100 * monomial.max_error:6.1f}%  rms {100 * monomial.rms_error:6.1f}%  "
              f"worst at {', '.join(f'{value:.3g}' for value in monomial.worst)}")
    summary = f"{len(entries)} fits of {len(chosen)} sweeps in {elapsed:.0f} s"
    print(summary + (f", ngspice {cpu:.0f} s of CPU" if cpu is not None else ""))

    if arguments.check:
        found = stale(arguments, every, chosen, entries)
        for line in found:
            print(f"stale: {line}")
        if found:
            raise FitFailure(f"{len(found)} differences from {arguments.table}; rebuild it with make fits")
        return 0

    run = identity()
    try:
        files.write({
            Path(arguments.table): table.dumps(entries, run).encode(),
            Path(arguments.report): table.report(entries, run, cpu).encode(),
        })
    except files.WriteError as error:
        raise FitFailure(str(error)) from None
    print(arguments.table)
    print(arguments.report)
    return 0


def stale(arguments, every, chosen, entries):
    """Every difference between the rerun and the committed table, and, on a whole check, the report."""
    try:
        committed = table.load(arguments.table)
    except FitError as error:
        raise FitFailure(str(error)) from None
    known = {sweep.name for sweep in every}
    names = {sweep.name for sweep in chosen}
    found = [f"{entry.monomial.name}: its sweep {entry.sweep} is not one of the target's"
             for entry in committed if entry.sweep not in known]
    found += table.differences([entry for entry in committed if entry.sweep in names], entries)
    if names != known:
        left = sum(entry.sweep in known and entry.sweep not in names for entry in committed)
        print(f"{left} fits of other sweeps and the report {arguments.report} were not compared")
    else:
        found += report_differences(arguments.report, committed, arguments.table)
    if not found:
        print(f"the rebuilt fits equal those of {arguments.table}")
    return found


def report_differences(path, committed, source):
    """The report's table must be the one that the committed fit table gives."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise FitFailure(f"cannot read the fit report {path}: {error}") from None
    expected = table.report_rows(committed)
    lines = text.splitlines()
    try:
        start = lines.index(expected[0])
    except ValueError:
        return [f"{path}: no fit table"]
    written = lines[start:]
    if written == expected:
        return []
    for number, (old, new) in enumerate(zip(written, expected), start=start + 1):
        if old != new:
            return [f"{path} line {number} is not what the fit table {source} gives: {old[:80]!r}"]
    return [f"{path} holds {len(written)} lines of its table, where the fit table {source} gives {len(expected)}"]
