import os
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent


def child_environment():
    """The environment for a tool or a botrell command started in any folder, one thread each.

    PYTHONPATH starts with the src folder of this botrell, so a child imports the same sources as the
    parent, and a relative entry such as the README's PYTHONPATH=src is made absolute from here."""
    paths = [str(SOURCE)] + [os.path.abspath(entry) for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
    return {**os.environ, "PYTHONPATH": os.pathsep.join(dict.fromkeys(paths)),
            "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
