"""Post-processor input and output"""
import os
import sys


class InputError(ValueError):
    """An input that cannot be judged; the post-processor fails."""


def run_log(environ):
    """The text of the deck's log, run.log in $SIGNOFF_DIR."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR must be set (signoff sets it for a post)")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise InputError(f"no deck log at {log}")
    with open(log, errors="replace") as f:
        return f.read()


def emit(values, notes):
    """Print every figure as signoff reads it, then the notes as comments."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"# {note}")


def main(bench, judge):
    """Run judge(log text) -> (values, notes) on the deck's log; 1 and no figure when it cannot judge."""
    try:
        values, notes = judge(run_log(os.environ))
    except InputError as exc:
        print(f"{bench} post: cannot judge: {exc}", file=sys.stderr)
        return 1
    emit(values, notes)
    return 0
