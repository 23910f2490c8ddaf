import os
from pathlib import Path

import botrell
from botrell import child_environment


def test_own_sources_first_and_every_entry_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join(["src", "", "lib/extra", str(botrell.SOURCE)]))
    paths = child_environment()["PYTHONPATH"].split(os.pathsep)
    assert paths == [str(botrell.SOURCE), str(tmp_path / "src"), str(tmp_path / "lib" / "extra")]
    assert Path(botrell.__file__).parent.parent == botrell.SOURCE


def test_no_pythonpath_gives_own_sources_and_one_thread(monkeypatch):
    monkeypatch.delenv("PYTHONPATH", raising=False)
    environment = child_environment()
    assert environment["PYTHONPATH"] == str(botrell.SOURCE)
    assert environment["OMP_NUM_THREADS"] == environment["OPENBLAS_NUM_THREADS"] == "1"
    assert environment["PATH"] == os.environ["PATH"]
