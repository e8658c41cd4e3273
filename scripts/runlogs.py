"""Figures of signoff sim runs, read from each run's own log.

signoff sim prints one summary line for each run and shortens it when a bench prints
many figures, so the sweeps read the 'name = number' lines that the deck or the
command bench wrote to its own log under the --out folder.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import figures  # noqa: E402

# a deck writes run.log, a command bench command.log
LOGS = ("run.log", "command.log")


def run_folder(out, bench, corner, settings=()):
    """The folder of one run: the corner, then each --at setting's name and value in order."""
    name = corner + "".join(f"_{key}_{float(value)}" for key, value in settings)
    return pathlib.Path(out) / "spec" / bench / name


def read(folder):
    """Figures of one run by name; a missing log or a figure that is not a number raises."""
    folder = pathlib.Path(folder)
    for log in LOGS:
        path = folder / log
        if path.is_file():
            return figures(path.read_text())
    raise FileNotFoundError(f"no {' or '.join(LOGS)} in {folder}")
