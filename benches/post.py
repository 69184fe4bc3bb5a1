"""Shared steps of the post scripts"""
import os
import sys
from pathlib import Path


def run_log(folder, error):
    """Text of the deck's run.log in the run folder."""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise error(f"no run.log in {folder}")
    return log.read_text()


def guarded(tool, run, errors):
    """Call run; an error of the given kinds ends the process with the tool's name, its message
    and status 1."""
    try:
        run()
    except errors as failure:
        print(f"{tool}: {failure}", file=sys.stderr)
        sys.exit(1)


def command(tool, main, error):
    """Run main on the run folder named on the command line or by signoff."""
    guarded(tool, lambda: main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")), error)
