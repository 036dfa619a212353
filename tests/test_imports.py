"""Import order of the packages under tiara."""

import ast

import pytest

from conftest import ROOT


def part_of(path, top):
    """The package or top-level module under top that a source file belongs to."""
    relative = path.relative_to(top)
    return relative.parts[0] if len(relative.parts) > 1 else relative.stem


def imported_parts(path, top):
    """The parts of the tree that one source file imports, lazy imports included."""
    tree = ast.parse(path.read_text(), filename=str(path))
    package = path.relative_to(top.parent).with_suffix("").parts[:-1]
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package[:len(package) - node.level + 1]
                module = ".".join(base + ((node.module,) if node.module else ()))
            else:
                module = node.module or ""
            names.append(module)
            names += [f"{module}.{alias.name}" for alias in node.names]
    found = set()
    for name in names:
        parts = name.split(".")
        if len(parts) < 2 or parts[0] != top.name:
            continue
        if (top / parts[1]).is_dir() or (top / f"{parts[1]}.py").is_file():
            found.add(parts[1])
    return found


def import_graph(top):
    """Which parts of the tree each part imports, itself left out."""
    graph = {}
    for path in sorted(top.rglob("*.py")):
        if path.name == "__init__.py" and path.parent == top:
            continue
        own = part_of(path, top)
        graph.setdefault(own, set()).update(imported_parts(path, top) - {own})
    return graph


def cycles(graph):
    """Every part that can reach itself through the imports of others."""
    looped = []
    for start in sorted(graph):
        seen, stack = set(), list(graph[start])
        while stack:
            node = stack.pop()
            if node == start:
                looped.append(start)
                break
            if node not in seen:
                seen.add(node)
                stack.extend(graph.get(node, ()))
    return looped


def write_tree(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_no_two_packages_import_each_other():
    graph = import_graph(ROOT / "tiara")
    for part in sorted(graph):
        print(f"{part}: {', '.join(sorted(graph[part])) or '-'}")
    assert {"benches", "netlist", "sizing", "views", "ngspice", "layout"} <= set(graph)
    assert cycles(graph) == []


def test_imports_run_one_way_through_the_bench_package():
    graph = import_graph(ROOT / "tiara")
    assert "sizing" in graph["benches"]
    assert "benches" not in graph["sizing"]
    assert graph["ngspice"] == set()
    assert "benches" in graph["views"]


@pytest.mark.parametrize("first, second", [("alpha", "beta"), ("beta", "alpha")])
def test_a_pair_that_imports_each_other_is_found(tmp_path, first, second):
    top = write_tree(tmp_path / "tiara", {
        "__init__.py": "",
        f"{first}/__init__.py": "",
        f"{first}/run.py": f"def go():\n    from tiara.{second} import walk\n",
        f"{second}/__init__.py": "",
        f"{second}/walk.py": f"from tiara.{first}.run import go\n",
        "base.py": "",
    })
    graph = import_graph(top)
    print(graph)
    assert cycles(graph) == sorted([first, second])


def test_a_relative_import_counts(tmp_path):
    top = write_tree(tmp_path / "tiara", {
        "__init__.py": "",
        "alpha/__init__.py": "",
        "alpha/run.py": "from ..beta import walk\n",
        "beta/__init__.py": "",
        "beta/walk.py": "from tiara import alpha\n",
    })
    assert cycles(import_graph(top)) == ["alpha", "beta"]


def test_a_one_way_tree_has_no_cycle(tmp_path):
    top = write_tree(tmp_path / "tiara", {
        "__init__.py": "",
        "base.py": "",
        "alpha/__init__.py": "from tiara import base\n",
        "beta/__init__.py": "from tiara.alpha import x\nimport tiara.base\n",
    })
    graph = import_graph(top)
    assert graph == {"base": set(), "alpha": {"base"}, "beta": {"alpha", "base"}}
    assert cycles(graph) == []


def test_a_garbled_source_fails(tmp_path):
    top = write_tree(tmp_path / "tiara", {"__init__.py": "", "alpha/__init__.py": "from tiara import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(top)
