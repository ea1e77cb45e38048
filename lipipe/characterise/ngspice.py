"""One ngspice job in its own folder, with the kit's models and one thread."""

import os
import pathlib
import re
import shutil
import subprocess

from lipipe import kit


class NgspiceError(RuntimeError):
    pass


# In a .control block ngspice goes on after an analysis fails and may still exit with 0, so
# its own messages are read from the log as well. A measure that finds nothing also prints
# an error, and is left to the reader of the figures, which names the missing one.
FAILURE = re.compile(r"^\s*Error\b(?!: measure)|simulation\(s\) aborted|Timestep too small", re.IGNORECASE)


def failures(log_text):
    """ngspice's own lines that tell of a failed analysis or an unread deck."""
    return [line.strip() for line in log_text.splitlines() if FAILURE.search(line)]


def run(deck, folder, name="run"):
    """Runs the deck text in batch mode and returns the path of its log (stdout and stderr)."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")

    # run folder
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    # The kit's .spiceinit finds the models through $PDK_ROOT/$PDK.
    environment = dict(os.environ, PDK=kit.KIT_NAME, PDK_ROOT=str(kit.kit_root().parent))

    # No time limit is set here, because a loaded machine would fail a correct run. A deck that
    # cannot converge ends with ngspice's own message, and CI's limit bounds the whole run.
    with log_path.open("w") as log:
        result = subprocess.run([executable, "-b", deck_path.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    messages = failures(text)
    if result.returncode != 0 or messages:
        shown = "\n".join(messages[:10]) or "\n".join(text.splitlines()[-10:])
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck_path}:\n{shown}")
    return log_path


def read_wrdata(path, vectors, stop):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name. The file must hold
    time and exactly the vectors asked for, and reach stop."""
    import numpy

    path = pathlib.Path(path)
    if not path.is_file():
        raise NgspiceError(f"ngspice wrote no {path}")
    with path.open() as stream:
        names = stream.readline().split()
        try:
            data = numpy.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise NgspiceError(f"{path} is garbled: {error}") from None
    if names != ["time", *vectors]:
        raise NgspiceError(f"{path} holds {names}, not time and {list(vectors)}")
    if data.shape[0] < 100 or data.shape[1] != len(names) or data[-1, 0] < stop * 0.999:
        raise NgspiceError(f"{path} ends before {stop * 1e9:g} ns")
    return {name: data[:, column] for column, name in enumerate(names)}
