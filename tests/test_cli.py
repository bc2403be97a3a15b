import subprocess
import sys
import tomllib
from pathlib import Path

from flatfold import kit
from flatfold.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "good" / "pair_p_abba.py"


def _kit_refused(tmp_path, capsys):
    out = tmp_path / "build"
    assert main(["build", str(GOOD), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("flatfold: kit:")
    assert not out.exists()
    assert main(["check", str(GOOD)]) == 1
    assert capsys.readouterr().err.startswith("flatfold: kit:")


def test_pdk_root_unset_is_a_kit_error(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    _kit_refused(tmp_path, capsys)


def test_pdk_root_missing_folder_is_a_kit_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    _kit_refused(tmp_path, capsys)


def test_console_script_declared():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert project["scripts"]["flatfold"] == "flatfold.__main__:main"


def test_check_good_spec():
    run = subprocess.run([sys.executable, "-m", "flatfold", "check", str(GOOD.relative_to(ROOT))],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "ok pair_p_abba" in run.stdout


def test_pdk_root_without_the_kit_is_a_kit_error(tmp_path, monkeypatch, capsys):
    (tmp_path / "emptypdk").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "emptypdk"))
    kit.load.cache_clear()
    try:
        _kit_refused(tmp_path, capsys)
    finally:
        kit.load.cache_clear()


def test_area_of_an_unbuilt_cell_fails(tmp_path, capsys):
    assert main(["area", str(GOOD), "--out", str(tmp_path / "nobuild")]) == 1
    assert "is not built" in capsys.readouterr().err
