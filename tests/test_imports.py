# ==============================================================================
# test_imports.py
# No import circle inside the package
# ==============================================================================
import ast
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def module_name(root, path):
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root):
    """Each module of the package and the package modules it imports, at any depth of its
    code (an import inside a function counts)."""
    modules = {module_name(root, path): path for path in root.rglob("*.py")}
    found = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                source = node.module if not node.level else ".".join(
                    base + ([node.module] if node.module else []))
                for alias in node.names:
                    inner = f"{source}.{alias.name}"
                    targets.add(inner if inner in modules else source)
        found[name] = targets & set(modules) - {name}
    return found


def circles(graph):
    """Every circle, each as its modules from the alphabetically first one."""
    seen = set()

    def walk(name, trail):
        for target in sorted(graph[name]):
            if target in trail:
                loop = trail[trail.index(target):]
                start = loop.index(min(loop))
                seen.add(tuple(loop[start:] + loop[:start]))
            else:
                walk(target, trail + [target])

    for name in sorted(graph):
        walk(name, [name])
    return sorted(seen)


def package(tmp_path, files):
    root = tmp_path / "pkg"
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_package_has_no_circle():
    graph = imports(ROOT / "brequa")
    assert "brequa.primitives.cascode" in graph
    assert "brequa.primitives.mirror" in graph["brequa.primitives.cascode"]
    assert circles(graph) == []


def test_circle_through_a_lazy_import_is_found(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n",
                              "b.py": "def f():\n    from .a import g\n"})
    assert circles(imports(root)) == [("pkg.a", "pkg.b")]


def test_absolute_imports_count(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "sub/__init__.py": "",
                              "sub/a.py": "import pkg.sub.b\n",
                              "sub/b.py": "from pkg.sub import c\n",
                              "sub/c.py": "from ..sub.a import x\n"})
    assert circles(imports(root)) == [("pkg.sub.a", "pkg.sub.b", "pkg.sub.c")]


def test_one_way_imports_pass(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n", "b.py": "x = 1\n"})
    assert circles(imports(root)) == []
