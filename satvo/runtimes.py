# ==============================================================================
# runtimes.py : longest run of each bench against its time-out
# ==============================================================================

import sys
import tomllib
from pathlib import Path

MARGIN    = 3                    # a machine at half the speed must still finish every run
MAIN_LOGS = ("run.log", "command.log")
LOGS      = (*MAIN_LOGS, "post.log")
INPUTS    = ("run.sp", "header.spice", "cells.spice")


class RuntimeReadError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def time_outs(text):
    """{bench: minutes} of a sign-off configuration; every bench must give its own time-out."""
    try:
        benches = tomllib.loads(text).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise RuntimeReadError(f"configuration not read: {error}") from error
    if not benches:
        raise RuntimeReadError("the configuration lists no bench")
    found = {}
    for bench in benches:
        name, minutes = bench.get("name"), bench.get("minutes")
        if not name:
            raise RuntimeReadError("a bench has no name")
        if not isinstance(minutes, (int, float)) or isinstance(minutes, bool) or minutes <= 0:
            raise RuntimeReadError(f"bench {name} gives no time-out in minutes")
        found[name] = float(minutes)
    return found


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def first_read(path):
    """When a file was first read after it was written, or None where the file system did not record it."""
    stat = path.stat()
    return stat.st_atime if stat.st_atime > stat.st_mtime else None


def run_seconds(folder):
    """Wall time of one run, from its start to the last log's last write.

    signoff writes a run's command line and inputs when it queues the run, which can be a run earlier, so the
    run starts when its inputs are first read. Where the file system records no read, the run is taken to start
    with its command line, which can only lengthen it.
    """
    folder = Path(folder)
    started = [log for log in LOGS if (folder / f"{log}.cmd").exists()]
    if len([log for log in started if log in MAIN_LOGS]) != 1:
        raise RuntimeReadError(f"{folder} holds no single command line of a run")
    if missing := [log for log in started if not (folder / log).exists()]:
        raise RuntimeReadError(f"{folder} has no {missing[0]} of its run")
    queued = min((folder / f"{log}.cmd").stat().st_mtime for log in started)
    end = max((folder / log).stat().st_mtime for log in started)
    if end < queued:
        raise RuntimeReadError(f"{folder}: the log is older than its command line")

    # a command that never reads its inputs can have them read later, by a copy
    reads = [read for name in INPUTS if (folder / name).exists() and (read := first_read(folder / name)) and read <= end]
    start = max(queued, min(reads)) if reads else queued
    return end - start


def spec_folders(run_folder):
    """The spec folder of a sign-off run and those of its planted faults, which run the same benches."""
    run_folder = Path(run_folder)
    return [run_folder / "spec", *sorted(run_folder.glob("faults/*/run/spec"))]


def run_name(run, run_folder):
    """A run as printed: its corner, behind its fault's name where a planted fault ran it."""
    parts = run.relative_to(run_folder).parts
    return f"{parts[1]}:{run.name}" if parts[0] == "faults" else run.name


def longest_runs(run_folder, benches):
    """{bench: (seconds, run)} of the longest run of each bench in a sign-off run, its faults' runs included.

    Every bench must have run in the run's own spec folder.
    """
    run_folder = Path(run_folder)
    longest = {}
    for bench in benches:
        runs = [path for folder in spec_folders(run_folder) for path in sorted((folder / bench).glob("*")) if path.is_dir()]
        if not any(run.parent.parent == run_folder / "spec" for run in runs):
            raise RuntimeReadError(f"bench {bench} has no run under {run_folder / 'spec'}")
        seconds, run = max((run_seconds(run), run_name(run, run_folder)) for run in runs)
        longest[bench] = (seconds, run)
    return longest


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(longest, minutes):
    """One line a bench: longest run, its corner, the time-out and their ratio."""
    lines = [f"{'bench':<18} {'longest s':>10}  {'run':<34} {'time-out s':>10} {'ratio':>7}"]
    for bench, (seconds, run) in longest.items():
        limit = minutes[bench] * 60
        ratio = limit / seconds if seconds > 0 else float("inf")
        flag = "" if ratio >= MARGIN else f"  below {MARGIN}"
        lines.append(f"{bench:<18} {seconds:>10.1f}  {run:<34} {limit:>10.0f} {ratio:>7.1f}{flag}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m satvo.runtimes CONFIG RUN_FOLDER")
    config, folder = Path(argv[0]), Path(argv[1])
    try:
        minutes = time_outs(config.read_text())
        longest = longest_runs(folder, minutes)
    except (OSError, RuntimeReadError) as error:
        sys.exit(f"runtimes: {error}")
    print(f"== longest run of each bench of {config} against its time-out, wall time")
    print("\n".join(report(longest, minutes)))


if __name__ == "__main__":
    main(sys.argv[1:])
