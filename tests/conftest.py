import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def command_root(tmp_path, monkeypatch):
    """Lay out a project root for a command bench, with what signoff gives it at 1.8 V and 27 C.

    Returns a function of the project files to copy, the stand-in netlist and header, the top
    netlist (None leaves spice/ out) and the run folder.
    """
    def build(files, cells, header, top=None, run=None):
        for name in files:
            os.makedirs(tmp_path / os.path.dirname(name), exist_ok=True)
            shutil.copy(os.path.join(ROOT, name), tmp_path / name)
        if top is not None:
            os.makedirs(tmp_path / "spice")
            (tmp_path / "spice/delay_generator.spice").write_text(top)
        (tmp_path / "cells.spice").write_text(cells)
        (tmp_path / "header.spice").write_text(header)
        folder = tmp_path / run if run else tmp_path
        folder.mkdir(exist_ok=True)
        monkeypatch.chdir(tmp_path)
        for name, value in dict(SIGNOFF_HEADER=tmp_path / "header.spice", SIGNOFF_NETLIST=tmp_path / "cells.spice",
                                SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27").items():
            monkeypatch.setenv(name, str(value))
        return tmp_path
    return build
