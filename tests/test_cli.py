import re
import subprocess
import sys
from pathlib import Path

import pytest

from mamlog import netlist
from mamlog.cli import main
from mamlog.design import load

ROOT = Path(__file__).resolve().parents[1]
LMV = ROOT / "designs" / "lmv.toml"
MAMLOG = Path(sys.executable).parent / "mamlog"


def patched(tmp_path, table, field, value):
    """designs/lmv.toml with one field of one table replaced, written into tmp_path."""
    out, current, done = [], "", False
    for line in LMV.read_text().splitlines():
        if found := re.match(r"^\[([\w.]+)\]", line):
            current = found[1]
        elif current == table and line.startswith(f"{field} = "):
            line, done = f"{field} = {value}", True
        out.append(line)
    assert done, f"no {table}.{field} in {LMV}"
    path = tmp_path / "design.toml"
    path.write_text("\n".join(out) + "\n")
    return path


def run(design, tmp_path, command="build"):
    return main([command, str(design), "--cells", str(tmp_path / "cells"), "--gds", str(tmp_path / "gds")])


def files(tmp_path):
    return sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())


# NORMAL RUNS

def test_build_writes_netlists_and_layout(tmp_path, capsys):
    assert run(LMV, tmp_path) == 0
    printed = capsys.readouterr().out.split()
    written = files(tmp_path)
    assert "cells/lmv_gm.spice" in written and "cells/lmv_core.spice" in written
    assert "gds/lmv_gm.gds" in written
    assert sorted(Path(line).relative_to(tmp_path).as_posix() for line in printed) == written
    design = load(LMV)
    for name in ("lmv_gm", "lmv_core"):
        assert (tmp_path / "cells" / f"{name}.spice").read_text() == netlist.cell_text(design, name, str(LMV))


def test_netlist_writes_no_layout(tmp_path):
    assert run(LMV, tmp_path, "netlist") == 0
    assert files(tmp_path) == ["cells/lmv_core.spice", "cells/lmv_gm.spice"]


def test_layout_writes_no_netlist(tmp_path):
    assert run(LMV, tmp_path, "layout") == 0
    written = files(tmp_path)
    assert "gds/lmv_gm.gds" in written
    assert all(name.startswith("gds/") and name.endswith(".gds") for name in written)


# REFUSED DESIGNS

def test_garbled_toml_writes_nothing(tmp_path):
    design = tmp_path / "garbled.toml"
    design.write_text(LMV.read_text().replace("width = 25.8", "width == 25.8", 1))
    result = subprocess.run(
        [str(MAMLOG), "build", str(design), "--cells", str(tmp_path / "cells"), "--gds", str(tmp_path / "gds")],
        capture_output=True, text=True, cwd=tmp_path,
    )
    assert result.returncode == 2
    assert result.stderr.startswith("mamlog: ") and "not valid TOML" in result.stderr
    assert result.stdout == ""
    assert files(tmp_path) == ["garbled.toml"]


def test_missing_design_writes_nothing(tmp_path, capsys):
    assert run(tmp_path / "absent.toml", tmp_path) == 2
    assert capsys.readouterr().err.startswith("mamlog: ")
    assert files(tmp_path) == []


@pytest.mark.parametrize("table, field, value", [
    ("lmv_gm.q1", "emitters", "11"),  # kit maximum 10
    ("lmv_gm.r_base", "width", "0.495"),  # kit minimum 0.5 um
    ("lmv_core.r_tune", "length", "500.005"),  # practical maximum 500 um
])
def test_value_past_range_names_field(tmp_path, capsys, table, field, value):
    design = patched(tmp_path, table, field, value)
    assert run(design, tmp_path) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"mamlog: {table}.{field}: "), error
    assert files(tmp_path) == ["design.toml"]
