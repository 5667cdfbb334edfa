# ----------------------------------------------------------------------------
# test_imports.py   one way down the package
# ----------------------------------------------------------------------------

import pytest

import importgraph
from conftest import CASES, ROOT

SOURCE = ROOT / "src"
PACKAGE = "kobfgsizer"
PLANTED = CASES / "imports"


def reach(edges, start):
    found, todo = set(), [start]
    while todo:
        for target in edges[todo.pop()]:
            if target not in found:
                found.add(target)
                todo.append(target)
    return found


# ---------------------------------------------------------------- the package

def test_the_package_has_no_import_circle():
    edges = importgraph.graph(SOURCE, PACKAGE)
    assert len(edges) > 20
    assert importgraph.circles(edges) == []


def test_nothing_that_the_descriptions_use_imports_them():
    edges = importgraph.graph(SOURCE, PACKAGE)
    used = {name for name in reach(edges, "kobfgsizer.blocks") if not name.startswith("kobfgsizer.blocks")}
    assert {"kobfgsizer.bench", "kobfgsizer.hand", "kobfgsizer.layout", "kobfgsizer.netlist"} <= used
    back = [(name, target) for name in used for target in edges[name] if target.startswith("kobfgsizer.blocks")]
    assert back == []


# ---------------------------------------------------------------- planted trees

def test_a_lazy_circle_fails():
    edges = importgraph.graph(PLANTED / "lazy", "pkg")
    assert importgraph.circles(edges) == [["pkg.first", "pkg.second"]]
    assert "pkg.apart" in edges and "pkg.second" in edges["pkg.apart"]


def test_a_circle_through_a_package_fails():
    edges = importgraph.graph(PLANTED / "through", "pkg")
    assert importgraph.circles(edges) == [["pkg.group", "pkg.group.member", "pkg.low"]]


def test_circles_do_not_depend_on_the_order_of_the_graph():
    edges = importgraph.graph(PLANTED / "lazy", "pkg")
    backwards = dict(reversed(list(edges.items())))
    assert importgraph.circles(backwards) == importgraph.circles(edges)


def test_two_circles_are_both_found():
    edges = {"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"c", "a"}, "e": set()}
    assert importgraph.circles(edges) == [["a", "b"], ["c", "d"]]


@pytest.mark.parametrize("tree, message", [
    ("garbled", "broken.py: cannot parse"),
    ("beyond", "relative import beyond the top package"),
    ("nopackage", "no package"),
    ("absent", "no package"),
])
def test_an_unreadable_tree_fails(tree, message):
    with pytest.raises(importgraph.GraphError, match=message):
        importgraph.graph(PLANTED / tree, "pkg")
