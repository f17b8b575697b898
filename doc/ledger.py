"""Time ledger of one signoff output folder: per bench, its jobs, CPU-minutes and longest job.

    python3 doc/ledger.py build/signoff/murfrontend        (make ledger RUN=build/signoff/murfrontend)

A job is one command that signoff started: one single-threaded ngspice run of a deck with its
post-script, or one command bench, each in its own folder. signoff writes each command line into
NAME.cmd (run.log.cmd, post.log.cmd, command.log.cmd) in the job's folder as it starts it, and every
file that the job writes lands in that folder, so a job's time is taken from file times: from the
mtime of the folder's oldest .cmd file to the newest mtime of the other files in it and below (less
the folders of nested jobs). Under spec/BENCH/WHERE the job counts for BENCH; a job elsewhere (a cell's
extraction, a fault's copy) is labelled by its folder. A `signoff run` whose folder holds nested jobs
(a fault's run of the patched copy) waits on them: its span covers theirs, so it is listed apart
(jobs(..., waiting=True)) and not counted, and its nested jobs count under their benches.

The ledger reads times only; it judges nothing. It fails on a folder that it can't read: missing, no
job in it, or a job whose end lies before its start.
"""

import sys
from pathlib import Path


class LedgerError(RuntimeError):
    """The folder can't give a ledger."""


def _files(folder, skip):
    """Files under `folder`, leaving out the folders in `skip` (nested jobs') and their contents."""
    found = []
    for path in folder.iterdir():
        if path.is_dir():
            if path not in skip:
                found += _files(path, skip)
        elif path.is_file():
            found.append(path)
    return found


def jobs(run, waiting=False):
    """[(label, where, seconds)] of every job in the run folder `run`, sorted by label and where.

    waiting=True: the commands that wait on nested jobs instead (not counted in the ledger).
    """
    return [job[1:] for job in _walk(run) if job[0] == waiting]


def _walk(run):
    """[(waits, label, where, seconds)] of every command in the run folder, in one walk of it."""
    run = Path(run)
    if not run.is_dir():
        raise LedgerError(f"{run}: no such folder")
    commands = sorted(run.rglob("*.cmd"))
    if not commands:
        raise LedgerError(f"{run}: no job in it (no *.cmd file): not a signoff output folder")
    folders = {}
    for cmd in commands:
        folders.setdefault(cmd.parent, []).append(cmd)
    found = []
    for folder, cmds in folders.items():
        nested = {other for other in folders if other != folder and folder in other.parents}
        # a `signoff run` with nested jobs (a fault's patched copy) waits on them
        wrapper = bool(nested) and any("signoff run" in cmd.read_text(errors="replace") for cmd in cmds)
        start = min(cmd.stat().st_mtime for cmd in cmds)
        ends = [path for path in _files(folder, nested) if path not in cmds]
        if not ends:
            raise LedgerError(f"{folder}: the job wrote nothing, so its end is unknown")
        seconds = max(path.stat().st_mtime for path in ends) - start
        if seconds < 0:
            raise LedgerError(f"{folder}: the job's files are older than its command line")
        parts = folder.relative_to(run).parts
        if "spec" in parts and len(parts) >= parts.index("spec") + 3:
            at = parts.index("spec")
            before = "/".join(parts[:at])
            label = parts[at + 1] + (f" ({before})" if before else "")
            where = "/".join(parts[at + 2:])
        else:
            label, where = "/".join(parts) or ".", "-"
        found.append((wrapper, label, where, seconds))
    return sorted(found)


def ledger(found):
    """{label: (jobs, CPU-minutes, longest job in minutes, where the longest ran)} from jobs()."""
    table = {}
    for label, where, seconds in found:
        count, total, longest, at = table.get(label, (0, 0.0, -1.0, ""))
        minutes = seconds / 60.0
        table[label] = (count + 1, total + minutes, max(longest, minutes), where if minutes > longest else at)
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 doc/ledger.py RUN_FOLDER")
    try:
        walked = _walk(argv[0])
    except LedgerError as error:
        sys.exit(f"ledger: {error}")
    found = [job[1:] for job in walked if not job[0]]
    waits = [job[1:] for job in walked if job[0]]
    table = ledger(found)
    print(f"| bench | jobs | CPU-min | longest job, min | longest at |")
    print("|---|---|---|---|---|")
    for label, (count, total, longest, at) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {label} | {count} | {total:.1f} | {longest:.1f} | {at} |")
    total = sum(row[1] for row in table.values())
    longest = max(row[2] for row in table.values())
    print(f"| all | {len(found)} | {total:.1f} | {longest:.1f} | |")
    for label, _, seconds in waits:
        print(f"not counted: {label}, {seconds / 60.0:.1f} min waiting on its nested jobs (counted above)")


if __name__ == "__main__":
    main()
