import ast
import shutil

import pytest

from quiet_canary.rules import PROJECT

PACKAGE = PROJECT / "quiet_canary"
# rooms that must never reach the rooms after them in the flow
LOWER = ("synth", "views")
UPPER = ("char", "bench")


def module_name(path, root):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root):
    """Every module of the package under root with the modules it imports, each with its line.
    An unreadable module stops the reading."""
    found = {}
    modules = {module_name(path, root): path for path in sorted(root.rglob("*.py"))}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise AssertionError(f"{path}: {error}") from None
        targets = []
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                targets += [(alias.name, node.lineno) for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(base + ([node.module] if node.module else []))
                else:
                    base = node.module
                for alias in node.names:
                    whole = f"{base}.{alias.name}"
                    targets.append((whole if whole in modules else base, node.lineno))
        found[name] = [(target, line) for target, line in targets if target.split(".")[0] == root.name]
    return found


def room(module):
    parts = module.split(".")
    return parts[1] if len(parts) > 1 else ""


def wrong_way(root):
    """Chains by which a module of a lower room reaches a module of an upper one, directly or
    through the modules at the top."""
    graph = imports(root)
    found = []
    for start in sorted(graph):
        if room(start) not in LOWER:
            continue
        seen, stack = {start}, [(start, [])]
        while stack:
            module, chain = stack.pop()
            for target, line in graph.get(module, []):
                step = chain + [f"{module}:{line} imports {target}"]
                if room(target) in UPPER:
                    found.append(" -> ".join(step))
                elif target not in seen:
                    seen.add(target)
                    stack.append((target, step))
    return found


@pytest.fixture
def copy(tmp_path):
    target = tmp_path / "quiet_canary"
    shutil.copytree(PACKAGE, target, ignore=shutil.ignore_patterns("__pycache__"))
    return target


def plant(path, line):
    text = path.read_text()
    path.write_text(line + "\n" + text)


def test_the_package_imports_one_way():
    assert wrong_way(PACKAGE) == []


def test_every_room_is_read():
    rooms = {room(name) for name in imports(PACKAGE)}
    assert set(LOWER + UPPER) <= rooms


@pytest.mark.parametrize("module, line, reached", [
    ("synth/fill.py", "from ..char import spice", "quiet_canary.char.spice"),
    ("synth/fill.py", "from .. import bench", "quiet_canary.bench"),
    ("views/lef.py", "import quiet_canary.bench.fo4", "quiet_canary.bench.fo4"),
    ("views/verilog.py", "from quiet_canary.char.stimulus import SLEWS", "quiet_canary.char.stimulus"),
])
def test_a_planted_import_the_other_way_fails(copy, module, line, reached):
    plant(copy / module, line)
    found = wrong_way(copy)
    name = "quiet_canary." + module[:-3].replace("/", ".")
    planted = f"{name}:1 imports {reached}"
    assert planted in found
    assert all(chain.endswith(planted) for chain in found)


def test_an_import_inside_a_function_counts(copy):
    path = copy / "synth" / "tap.py"
    path.write_text(path.read_text() + "\n\ndef late():\n    from ..bench import ratio\n    return ratio\n")
    assert len(wrong_way(copy)) == 1


def test_a_way_through_a_module_at_the_top_fails(copy):
    # views/area imports cells
    plant(copy / "cells.py", "from .char import budget")
    found = wrong_way(copy)
    assert any(chain.startswith("quiet_canary.views.area:") and chain.endswith("imports quiet_canary.char.budget")
               for chain in found)


def test_upper_rooms_may_import_lower_ones(copy):
    plant(copy / "char" / "budget.py", "from ..synth import netlist")
    plant(copy / "bench" / "fo4.py", "from ..char import spice")
    assert wrong_way(copy) == []


def test_an_unreadable_module_fails(copy):
    (copy / "synth" / "row.py").write_text("def broken(:\n")
    with pytest.raises(AssertionError, match="row.py"):
        wrong_way(copy)
