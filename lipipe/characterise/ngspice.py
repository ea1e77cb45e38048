"""One ngspice job in its own folder, with the kit's models and one thread."""

import os
import pathlib
import shutil
import subprocess

from lipipe import kit


class NgspiceError(RuntimeError):
    pass


def run(deck, folder, name="run", timeout=300):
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

    with log_path.open("w") as log:
        try:
            result = subprocess.run([executable, "-b", deck_path.name], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise NgspiceError(f"ngspice ran over {timeout} s on {deck_path}") from None
    if result.returncode != 0:
        tail = "\n".join(log_path.read_text(errors="replace").splitlines()[-10:])
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck_path}:\n{tail}")
    return log_path
