import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "sundial"


def import_graph(folder):
    """Each module of the package and the package modules that it imports."""
    graph = {}
    for path in Path(folder).glob("*.py"):
        imported = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module:
                if node.module == "sundial":
                    imported |= {alias.name for alias in node.names}
                elif node.module.startswith("sundial."):
                    imported.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                imported |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("sundial.")}
        graph[path.stem] = imported
    return graph


def circles(graph):
    """Every path that comes back to a module it has passed, by depth-first search."""
    found = []

    def walk(path):
        for module in sorted(graph.get(path[-1], ())):
            if module in path:
                found.append(path[path.index(module):] + [module])
            else:
                walk(path + [module])

    for module in sorted(graph):
        walk([module])
    return found


def test_package_imports_without_a_circle():
    graph = import_graph(PACKAGE)
    assert {"model", "blocks", "converter_bench", "simulation"} <= set(graph)
    assert circles(graph) == []


def test_model_sits_below_the_converter_bench():
    graph = import_graph(PACKAGE)
    assert "model" in graph["converter_bench"]
    assert graph["simulation"] == set()


def test_a_planted_circle_is_found(tmp_path):
    (tmp_path / "bench.py").write_text("from sundial import model\n")
    (tmp_path / "model.py").write_text("from sundial.blocks import run\n")
    (tmp_path / "blocks.py").write_text("import sundial.bench\n")
    (tmp_path / "alone.py").write_text("import numpy\n")
    graph = import_graph(tmp_path)
    assert graph["alone"] == set()
    assert ["bench", "model", "blocks", "bench"] in circles(graph)
