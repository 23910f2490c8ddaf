import os
from pathlib import Path

SOURCE = str(Path(__file__).resolve().parents[1] / "src")

# subprocesses run botrell from this tree, as make does
if SOURCE not in os.environ.get("PYTHONPATH", "").split(os.pathsep):
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [SOURCE, os.environ.get("PYTHONPATH")]))
