import functools
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from layout_checks import LayoutError, require_file

REPOSITORY = Path(__file__).resolve().parents[2]


def build_folder():
    folder = Path(os.environ.get("FOSTR_BUILD", "build"))
    return folder if folder.is_absolute() else REPOSITORY / folder


# copies source into folder under the path that the patch names, and applies the patch there
def patched_copy(source, patch, folder, path):
    copy = folder / path
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, copy)
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH, and the case patches are applied with git apply")
    applied = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert copy.read_bytes() != Path(source).read_bytes(), f"{patch} changed nothing"
    return copy


def routed_file(name):
    path = build_folder() / "block" / "results" / "sky130hd" / "frontend" / "base" / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: make block writes it, or set FOSTR_BUILD")
    return path


class BuiltCell:
    def __init__(self, name, build, problem=None):
        self._name = name
        self.build = build
        self.problem = problem

    # a missing build is raised inside the test, so that it reports as a failure
    @property
    def name(self):
        if self.problem is not None:
            raise self.problem
        return self._name

    def view(self, kind):
        return require_file(self.build / kind / f"{self.name}.{kind}", f"{kind} view of {self.name}:")

    @property
    def gds(self):
        return self.view("gds")

    @property
    def mag(self):
        return self.view("mag")

    @property
    def schematic(self):
        return require_file(REPOSITORY / "cells" / f"{self.name}.spice", f"schematic of {self.name}:")

    def scratch(self, purpose):
        return self.build / "pytest" / purpose / self.name


def tool_cells(tool, build):
    # the tool has no listing option, so it writes every cell into a scratch folder
    scratch = build / "pytest" / "cell_list"
    try:
        run = subprocess.run([str(tool), "--out", str(scratch)], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"{tool} did not finish within 60 s") from error
    if run.returncode != 0:
        raise LayoutError(f"{tool} exited with {run.returncode}: {run.stderr.strip()}")
    names = re.findall(r"^wrote (\S+)$", run.stdout, re.MULTILINE)
    if not names:
        raise LayoutError(f"{tool} named no cells: {run.stdout.strip()}")
    return set(names)


@functools.cache
def cell_names():
    build = build_folder()
    if not build.is_dir():
        raise LayoutError(f"build folder {build} is missing: build the views with `make layout` or set FOSTR_BUILD")

    # the sites' LEF sits beside the cells' and holds no macro
    names = set()
    for kind in ("gds", "mag", "lef"):
        names |= {path.stem for path in (build / kind).glob(f"*.{kind}") if path.name != "fostr_sites.lef"}
    tool = build / "cmake" / "fostr-layout"
    if tool.is_file():
        names |= tool_cells(tool, build)
    if not names:
        raise LayoutError(f"build folder {build} holds no cell views and no fostr-layout tool")
    return sorted(names)


def pytest_generate_tests(metafunc):
    if "layout_cell" not in metafunc.fixturenames:
        return
    try:
        names = cell_names()
    except LayoutError as error:
        metafunc.parametrize("layout_cell", [error], ids=["no-cells"], indirect=True)
        return

    # a known miss stays in the run as a strict xfail, so that a fix shows up as XPASS
    misses = getattr(metafunc.module, "KNOWN_MISSES", {})
    params = []
    for name in names:
        reason = misses.get((metafunc.function.__name__, name))
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        params.append(pytest.param(name, id=name, marks=marks))
    metafunc.parametrize("layout_cell", params, indirect=True)


@pytest.fixture
def layout_cell(request):
    if isinstance(request.param, LayoutError):
        return BuiltCell(None, build_folder(), request.param)
    return BuiltCell(request.param, build_folder())


# the GDS and .mag cases are written afresh from their generator, so that none is committed
def written_cases(tmp_path_factory, kind):
    spec = importlib.util.spec_from_file_location(f"make_{kind}_cases",
                                                  REPOSITORY / "tests" / "cases" / kind / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    folder = tmp_path_factory.mktemp(f"{kind}_cases")
    generator.write_cases(folder)
    return folder


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return written_cases(tmp_path_factory, "layout")
