"""Run Plutile code under the KLayout binary, where the kit's SG13_dev PCells exist.

The tests that build layouts share this: `run_file` runs a script with
`klayout -zz -r` and the kit's technology folder in the test's own run folder,
which also holds KLayout's home and temporary files; `run_snippet` wraps a piece
of code so that the repository is importable, an exception ends the run with
its trace and exit 1, and Python's buffers are flushed before `os._exit`
(which skips them: under CI stdout is a pipe, and an unflushed print is lost).
A missing klayout binary fails the test; it is never skipped.
"""
import pathlib
import shutil
import subprocess
import textwrap

from plutile import pcells

ROOT = pathlib.Path(__file__).resolve().parents[1]

WRAPPER = '''\
import os
import sys
import traceback
sys.path.insert(0, {root!r})
try:
{body}
except Exception:
    traceback.print_exc()
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(1)
sys.stdout.flush()
sys.stderr.flush()
os._exit(0)
'''


def run_folder_environment(env, folder):
    """`env` with KLayout's home and temporary folder inside the run folder `folder`.

    KLayout makes its home folders at every start, and the kit's PCell library
    writes and deletes fixed names (/tmp/pnpMPA_code_pre.py and others) as it
    loads: two KLayout runs that share /tmp delete each other's files.
    """
    folder = pathlib.Path(folder)
    temp = folder / "tmp"
    temp.mkdir(parents=True, exist_ok=True)
    return dict(env, KLAYOUT_HOME=str(folder / "klayout_home"), TMPDIR=str(temp))


def run_file(script, folder, env=None, timeout_s=600):
    """`klayout -zz -r script` in `folder` with the kit's environment plus `env`; returns the CompletedProcess."""
    binary = shutil.which("klayout")
    assert binary, "klayout is not on PATH: the layouts cannot be built"
    full_env = run_folder_environment(pcells.environment(), folder)
    full_env.pop("PLUTILE_CELLS", None)
    full_env.update(env or {})
    return subprocess.run([binary, "-zz", "-r", str(script)], cwd=folder, env=full_env,
                          capture_output=True, text=True, timeout=timeout_s)


def run_snippet(body, folder, name="snippet.py", env=None, timeout_s=600):
    """Write `body` (code, any indentation) into a wrapped script in `folder` and run it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text(WRAPPER.format(root=str(ROOT), body=textwrap.indent(textwrap.dedent(body), "    ")))
    return run_file(script, folder, env=env, timeout_s=timeout_s)
