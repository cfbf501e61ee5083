"""Command line errors and failed builds."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obmove import magic
from obmove.folders import FolderError, output_folder
from obmove.retarget import RetargetError, load_rules, retarget_cell

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "tests" / "cases" / "template"
LV272 = ROOT / "templates" / "lv272.toml"
RULES = ROOT / "rules" / "lv272_to_hv407.toml"
INV = ROOT / "cells" / "lv" / "obm_lv__inv_1.mag"

# List each bad template case with the words its message must contain
BAD_TEMPLATES = [
    ("missing.toml", ["missing.toml", "cannot read template", "No such file"]),
    ("empty.toml", ["empty.toml", "missing key 'name'"]),
    ("broken_syntax.toml", ["broken_syntax.toml", "cannot read template"]),
    ("missing_key.toml", ["missing_key.toml", "[rails]", "missing key 'metal_width'"]),
    ("negative_pitch.toml", ["negative_pitch.toml", "pins.column_pitch must be positive", "-0.46"]),
]


def run_obmove(arguments, **options):
    """Run the obmove command line in the repository and return the finished process."""
    command = [sys.executable, "-m", "obmove.cli"] + [str(argument) for argument in arguments]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)
    print(f"  exit {run.returncode}: {run.stdout.strip().splitlines()[-1:] if run.stdout.strip() else ''}")
    return run


def fake_magic(folder, status=1):
    """Write a magic command that fails, and return the folder that holds it."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\necho 'fake magic for a failing test'\nexit {status}\n")
    script.chmod(0o755)
    return folder


def with_fake_magic(folder):
    """Return an environment whose PATH finds a failing magic first."""
    return dict(os.environ, PATH=f"{fake_magic(folder)}{os.pathsep}{os.environ['PATH']}")


# Output folders

def test_output_folder_made(tmp_path):
    print("check: output_folder creates a missing folder and leaves no probe file")
    folder = output_folder("--out-dir", tmp_path / "a" / "b")
    assert folder.is_dir()
    assert list(folder.iterdir()) == []


def test_output_folder_on_file_stops(tmp_path):
    print("check: output_folder refuses a path that names a file, naming the option")
    (tmp_path / "file").write_text("")
    with pytest.raises(FolderError, match=r"--out-dir .*file names a file, not a folder"):
        output_folder("--out-dir", tmp_path / "file")


def test_output_folder_under_file_stops(tmp_path):
    print("check: output_folder refuses a folder below a file, naming the option")
    (tmp_path / "file").write_text("")
    with pytest.raises(FolderError, match=r"--gds-dir .*file/sub cannot be written: Not a directory"):
        output_folder("--gds-dir", tmp_path / "file" / "sub")


# Export

@pytest.mark.parametrize("name, words", BAD_TEMPLATES)
def test_export_bad_template_one_line(tmp_path, name, words):
    print(f"check: obmove export with template {name} gives one FAILED line and exit 1")
    run = run_obmove(["export", "--template", TEMPLATES / name, "--gds-dir", tmp_path / "gds",
                      "--lef-dir", tmp_path / "lef", "--work-dir", tmp_path / "work", INV])
    assert run.returncode == 1
    assert "Traceback" not in run.stderr + run.stdout
    lines = run.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("export: FAILED: ")
    for word in words:
        assert word in lines[0]


@pytest.mark.parametrize("option", ["--gds-dir", "--lef-dir", "--work-dir"])
def test_export_folder_on_file_names_option(tmp_path, option):
    print(f"check: obmove export with {option} naming a file names the option")
    (tmp_path / "file").write_text("")
    folders = {"--gds-dir": tmp_path / "gds", "--lef-dir": tmp_path / "lef", "--work-dir": tmp_path / "work"}
    folders[option] = tmp_path / "file"
    arguments = ["export", "--template", LV272]
    for name, path in folders.items():
        arguments += [name, path]
    run = run_obmove(arguments + [INV])
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    assert f"export: FAILED: {option} " in run.stdout
    assert "names a file" in run.stdout
    assert not list(tmp_path.rglob("*.gds"))


def test_export_failed_magic_leaves_no_views(tmp_path, monkeypatch):
    print("check: an export whose Magic run fails leaves neither GDS nor LEF")
    from obmove.template import load_template
    gds = tmp_path / "gds" / "obm_lv__inv_1.gds"
    lef = tmp_path / "lef" / "obm_lv__inv_1.lef"
    gds.parent.mkdir()
    lef.parent.mkdir()
    gds.write_text("stale")
    lef.write_text("stale")
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path / 'bin')}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(magic.ExportError, match="magic exited with status 1"):
        magic.export_cell(INV, gds, lef, load_template(LV272), tmp_path / "work")
    assert not gds.exists()
    assert not lef.exists()


# Retarget

@pytest.mark.parametrize("option", ["--out-dir", "--work-dir"])
def test_retarget_folder_on_file_names_option(tmp_path, option):
    print(f"check: obmove retarget with {option} naming a file names the option")
    (tmp_path / "file").write_text("")
    folders = {"--out-dir": tmp_path / "out", "--work-dir": tmp_path / "work"}
    folders[option] = tmp_path / "file"
    run = run_obmove(["retarget", "--rules", RULES, "--out-dir", folders["--out-dir"],
                      "--work-dir", folders["--work-dir"], INV])
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    assert f"retarget: FAILED: {option} " in run.stdout
    assert "[Errno" not in run.stdout
    assert not list(tmp_path.rglob("*.mag"))


def test_retarget_failed_drc_count_leaves_no_cell(tmp_path, monkeypatch):
    print("check: a retarget whose Magic DRC count fails removes the cell it wrote")
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path / 'bin')}{os.pathsep}{os.environ['PATH']}")
    rules = load_rules(RULES, ROOT)
    with pytest.raises(RetargetError, match="the Magic DRC count failed") as error:
        retarget_cell(INV, rules, tmp_path / "out", tmp_path / "work")
    print(f"  message: {error.value}")
    assert not (tmp_path / "out" / "obm_hv__inv_1.mag").exists()
    assert [path.name for path in (tmp_path / "out").iterdir()] == []


def test_retarget_unwritable_work_folder_leaves_no_cell(tmp_path):
    print("check: a retarget whose work folder is a file stops before it writes the cell")
    (tmp_path / "work").write_text("")
    rules = load_rules(RULES, ROOT)
    with pytest.raises(RetargetError, match="cannot write its critical path") as error:
        retarget_cell(INV, rules, tmp_path / "out", tmp_path / "work")
    print(f"  message: {error.value}")
    out = tmp_path / "out"
    assert not out.exists() or [path.name for path in out.iterdir()] == []


def test_retarget_magic_missing_leaves_no_cell(tmp_path):
    print("check: a retarget with no magic on PATH exits 1 and leaves no cell")
    environment = dict(os.environ, PATH=str(Path(sys.executable).parent))
    run = run_obmove(["retarget", "--rules", RULES, "--out-dir", tmp_path / "out",
                      "--work-dir", tmp_path / "work", INV], env=environment)
    assert run.returncode == 1
    assert "magic is not on PATH" in run.stdout
    assert not (tmp_path / "out" / "obm_hv__inv_1.mag").exists()


# Make

def test_makefile_deletes_on_error():
    print("check: the Makefile deletes the target of a failed recipe")
    lines = (ROOT / "Makefile").read_text().splitlines()
    assert ".DELETE_ON_ERROR:" in lines


@pytest.fixture
def project_copy(tmp_path):
    """Copy what the retarget and export rules of the Makefile read into a fresh folder."""
    copy = tmp_path / "project"
    copy.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, copy / name)
    for name in ("obmove", "cells", "rules", "templates"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def run_make(copy, target, environment):
    """Run make on one target of the copy with the project's own Python environment."""
    venv = Path(sys.executable).parent.parent
    installed = venv / ".installed"
    command = ["make", "--no-print-directory", f"VENV={venv}", "-o", str(installed), target]
    run = subprocess.run(command, cwd=copy, capture_output=True, text=True, env=environment)
    print(f"  make {target}: exit {run.returncode}")
    return run


@pytest.mark.parametrize("target", ["build/mag/hv/obm_hv__inv_1.mag", "build/gds/lv/obm_lv__inv_1.gds"])
def test_make_fails_again_after_failed_magic(tmp_path, project_copy, target):
    print(f"check: make {target} with a failing magic fails twice and leaves no target")
    if not (Path(sys.executable).parent.parent / ".installed").is_file():
        pytest.fail("the tests must run in the project's build/venv, which make check sets up")
    environment = with_fake_magic(tmp_path / "bin")
    for attempt in (1, 2):
        run = run_make(project_copy, target, environment)
        assert run.returncode != 0, f"attempt {attempt}: {run.stdout}"
        assert "is up to date" not in run.stdout
        assert not (project_copy / target).exists(), f"attempt {attempt} left {target}"
    assert not list((project_copy / "build").rglob("*.lef"))


# Characterise

@pytest.mark.parametrize("option, value", [("-j", "0"), ("--out", "file")])
def test_char_bad_option_one_line(tmp_path, option, value):
    print(f"check: obmove char with {option} {value} gives one FAILED line naming the option")
    (tmp_path / "file").write_text("")
    options = {"-j": "1", "--out": str(tmp_path / "lib")}
    options[option] = str(tmp_path / value) if option == "--out" else value
    run = run_obmove(["char", "--config", "signoff/obm_lv.toml", "--cells", "cells/lv/cells.toml",
                      "--lefs", "lef/lv", "--runs", tmp_path / "runs", "--library", "obm_lv",
                      "-j", options["-j"], "--out", options["--out"], "obm_lv__inv_1"])
    assert run.returncode == 1
    assert "Traceback" not in run.stderr + run.stdout
    lines = run.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("char: FAILED: ")
    assert option in lines[0]
    assert not (tmp_path / "runs").exists()


# Size

@pytest.mark.parametrize("arguments, words", [
    (["-j", "0"], "-j/--jobs is 0"),
    (["--corners", "nokit_corner"], "has no corner nokit_corner"),
    (["--netlist", "build/extracted/absent.spice"], "no extracted netlist"),
])
def test_size_bad_option_one_line(tmp_path, arguments, words):
    print(f"check: obmove size with {' '.join(arguments)} gives one FAILED line with '{words}'")
    options = {"--netlist": "cells/hv/obm_hv__tgff_1.spice", "-j": "1"}
    extra = []
    for option, value in zip(arguments[::2], arguments[1::2]):
        if option in options:
            options[option] = value
        else:
            extra += [option, value]
    run = run_obmove(["size", "--bench", "sizing/tgff_1.bench.toml", "--config", "signoff/obm_hv.toml",
                      "--netlist", options["--netlist"], "-j", options["-j"], "--out", tmp_path / "out",
                      "--runs", tmp_path / "runs"] + extra)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr + run.stdout
    lines = run.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("size: FAILED: ")
    assert words in lines[0]
    assert not (tmp_path / "runs").exists()
