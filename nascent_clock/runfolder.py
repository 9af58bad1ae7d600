"""Run folders for the project's own ngspice runs."""

from pathlib import Path

# ngspice runs its device models on two OpenMP threads when num_threads is unset, and
# reads .spiceinit from the folder it starts in.
SPICEINIT = "set num_threads=1\n"


def one_thread(folder):
    """Make ngspice started in folder run on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
