"""Imports between the package's modules"""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def module_name(path, top):
    parts = path.relative_to(top.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(top):
    """{module: modules of the same package that it imports}, from every .py file under top."""
    top = Path(top)
    paths = {module_name(path, top): path for path in sorted(top.rglob("*.py"))}
    graph = {}
    for name, path in paths.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parent = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(parent + ([base] if base else []))
                for alias in node.names:
                    inner = f"{base}.{alias.name}"
                    found.add(inner if inner in paths else base)
        graph[name] = {module for module in found if module in paths and module != name}
    return graph


def find_cycle(graph):
    """One cycle of the graph as [a, b, ..., a], or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for following in sorted(graph[module]):
            if state.get(following) == "open":
                return trail[trail.index(following):] + [following]
            if following not in state:
                cycle = visit(following, trail + [following])
                if cycle:
                    return cycle
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            cycle = visit(module, [module])
            if cycle:
                return cycle
    return None


def imports_into(graph, lower, upper):
    """(module, imported) of every import from a module under `lower` of one under `upper`."""
    def under(module, folder):
        return module == folder or module.startswith(folder + ".")
    return sorted((module, imported) for module, modules in graph.items() if under(module, lower)
                  for imported in modules if under(imported, upper))


def package(tmp_path, files):
    top = tmp_path / "pkg"
    for name, text in files.items():
        path = top / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return top


# the package

def test_package_has_no_import_cycle():
    graph = import_graph(ROOT / "thadl")
    print(f"{len(graph)} modules, {sum(len(imported) for imported in graph.values())} imports")
    cycle = find_cycle(graph)
    assert cycle is None, " -> ".join(cycle)


def test_views_import_no_bench():
    found = imports_into(import_graph(ROOT / "thadl"), "thadl.views", "thadl.bench")
    print("views importing a bench:", found)
    assert found == []


# the checkers on small packages

def test_cycle_through_a_submodule_is_found(tmp_path):
    top = package(tmp_path, {"__init__.py": "", "study/__init__.py": "",
                             "study/first.py": "from pkg.study import second\n",
                             "study/second.py": "from pkg.study.first import NAME\n"})
    assert find_cycle(import_graph(top)) == ["pkg.study.first", "pkg.study.second", "pkg.study.first"]


def test_relative_and_plain_imports_are_followed(tmp_path):
    top = package(tmp_path, {"__init__.py": "", "first.py": "from . import second\n",
                             "second.py": "def late():\n    import pkg.first\n"})
    assert find_cycle(import_graph(top)) == ["pkg.first", "pkg.second", "pkg.first"]


def test_shared_module_below_both_is_no_cycle(tmp_path):
    top = package(tmp_path, {"__init__.py": "", "shared.py": "import math\n",
                             "first.py": "from pkg.shared import NAME\nfrom pkg import second\n",
                             "second.py": "from pkg.shared import NAME\n"})
    graph = import_graph(top)
    assert graph["pkg.first"] == {"pkg.shared", "pkg.second"}
    assert find_cycle(graph) is None


def test_view_importing_a_bench_is_found(tmp_path):
    top = package(tmp_path, {"__init__.py": "", "bench/__init__.py": "", "bench/cells.py": "CELLS = {}\n",
                             "views/__init__.py": "", "views/sheet.py": "from pkg.bench.cells import CELLS\n",
                             "views/lef.py": "from pkg.views import sheet\n"})
    graph = import_graph(top)
    assert imports_into(graph, "pkg.views", "pkg.bench") == [("pkg.views.sheet", "pkg.bench.cells")]
    assert imports_into(graph, "pkg.bench", "pkg.views") == []
