# ---------------------------------------------------------------------------
# test_imports.py  Import circles among the project's modules
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from anistage.checks import imports

PACKAGE = Path(__file__).resolve().parents[1] / "anistage"


def write_package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "pkg"


# a -> b -> sub.c, each by another form of import
CHAIN = {
    "pkg/__init__.py": "",
    "pkg/a.py": "from . import b\n",
    "pkg/b.py": "from .sub.c import VALUE\n",
    "pkg/sub/__init__.py": "",
    "pkg/sub/c.py": "import os\n\nVALUE = 1\n",
}


# ---------------------------------------------------------------------------
# Planted circles
# ---------------------------------------------------------------------------

def test_chain_without_circle(tmp_path):
    package = write_package(tmp_path, CHAIN)
    edges = imports.graph(package)
    assert edges["pkg.a"] == {"pkg", "pkg.b"}
    assert edges["pkg.b"] == {"pkg", "pkg.sub", "pkg.sub.c"}
    assert imports.circles(edges) == []
    assert imports.main([str(package)]) == imports.PASS


def test_planted_circle_is_found(tmp_path):
    package = write_package(tmp_path, {**CHAIN, "pkg/sub/c.py": "import pkg.a\n\nVALUE = 1\n"})
    assert imports.circles(imports.graph(package)) == [["pkg.a", "pkg.b", "pkg.sub.c", "pkg.a"]]
    assert imports.main([str(package)]) == imports.FAIL


def test_circle_closed_inside_a_function_is_found(tmp_path):
    closing = "VALUE = 1\n\n\ndef late():\n    from ..a import b\n    return b\n"
    package = write_package(tmp_path, {**CHAIN, "pkg/sub/c.py": closing})
    assert imports.circles(imports.graph(package)) == [["pkg.a", "pkg.b", "pkg.sub.c", "pkg.a"]]


def test_circle_through_a_package_init_is_found(tmp_path):
    package = write_package(tmp_path, {**CHAIN, "pkg/sub/__init__.py": "from .. import a\n"})
    assert imports.circles(imports.graph(package)) == [["pkg.a", "pkg.b", "pkg.sub", "pkg.a"]]


def test_every_circle_is_listed_whichever_is_written_first(tmp_path):
    files = {"pkg/__init__.py": "", "pkg/a.py": "from . import b\n", "pkg/b.py": "from . import a\n",
             "pkg/y.py": "from . import z\n", "pkg/z.py": "from . import y\n"}
    expected = [["pkg.a", "pkg.b", "pkg.a"], ["pkg.y", "pkg.z", "pkg.y"]]
    assert imports.circles(imports.graph(write_package(tmp_path / "first", files))) == expected
    swapped = {**files, "pkg/a.py": "from . import y\n", "pkg/y.py": "from . import a\n",
               "pkg/b.py": "from . import z\n", "pkg/z.py": "from . import b\n"}
    assert imports.circles(imports.graph(write_package(tmp_path / "second", swapped))) == \
        [["pkg.a", "pkg.y", "pkg.a"], ["pkg.b", "pkg.z", "pkg.b"]]


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

def test_garbled_module_is_refused(tmp_path):
    package = write_package(tmp_path, {**CHAIN, "pkg/b.py": "from . import\n"})
    with pytest.raises(imports.ImportsError, match=r"b\.py:1: not Python"):
        imports.graph(package)
    assert imports.main([str(package)]) == imports.ERROR


def test_folder_without_package_is_refused(tmp_path):
    with pytest.raises(imports.ImportsError, match="not a package"):
        imports.graph(tmp_path / "absent")
    assert imports.main([str(tmp_path / "absent")]) == imports.ERROR


def test_relative_import_past_the_top_is_refused(tmp_path):
    package = write_package(tmp_path, {**CHAIN, "pkg/a.py": "from ... import b\n"})
    with pytest.raises(imports.ImportsError, match=r"a\.py:1: a relative import past the top"):
        imports.graph(package)


# ---------------------------------------------------------------------------
# The project
# ---------------------------------------------------------------------------

def test_project_has_no_import_circle():
    edges = imports.graph(PACKAGE)
    assert {"anistage.cells", "anistage.budget.sizing", "anistage.gmid.sweep"} <= set(edges)
    assert imports.circles(edges) == []


def test_shared_parameters_import_nothing_of_the_project():
    assert imports.graph(PACKAGE)["anistage.parameters"] == set()


def test_tables_read_no_cell_and_the_budget_no_view():
    edges = imports.graph(PACKAGE)
    for name, targets in edges.items():
        if name.startswith(("anistage.gmid", "anistage.budget")):
            assert not {target for target in targets if target == "anistage.cells"
                        or target.startswith(("anistage.schematic", "anistage.measure"))}, name
