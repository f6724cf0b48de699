"""Import layers of the package"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "resub"


def module_name(path, root):
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, known):
    """Modules of the package that a file imports, at its top or inside a function"""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [node.module, *(f"{node.module}.{alias.name}" for alias in node.names)]
        else:
            continue
        found.update(name for name in names if name in known)
    return found


def graph(root=PACKAGE):
    paths = {module_name(path, root): path for path in root.rglob("*.py")}
    if not paths:
        raise FileNotFoundError(f"no modules under {root}")
    edges = {name: imports(path, paths) - {name} for name, path in paths.items()}
    # a package's __init__ is imported with every module in it, and ours hold nothing
    return {name: {target for target in targets if target not in ("resub", "resub.layout")}
            for name, targets in edges.items()}


def circle(edges):
    """One import circle as a list of modules, or None"""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges.get(name, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_package_has_no_import_circle():
    edges = graph()
    print(f"{len(edges)} modules, {sum(len(targets) for targets in edges.values())} imports inside the package")
    assert circle(edges) is None


def test_layout_never_imports_the_sizers():
    edges = graph()
    upward = {name: targets & {"resub.bdi", "resub.sizing", "resub.netlist", "resub.cli"}
              for name, targets in edges.items() if name.startswith("resub.layout")}
    assert not any(upward.values()), upward


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
])
def test_a_planted_circle_is_found(edges, expected):
    assert circle(edges) == expected


def test_a_function_level_import_counts(tmp_path):
    package = tmp_path / "resub"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "upper.py").write_text("from resub import lower\n")
    (package / "lower.py").write_text("def late():\n    from resub import upper\n    return upper\n")
    assert circle(graph(package)) == ["resub.lower", "resub.upper", "resub.lower"]


def test_an_empty_or_garbled_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        graph(tmp_path)
    (tmp_path / "broken.py").write_text("def (:\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)
