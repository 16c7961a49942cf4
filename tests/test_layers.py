import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# lowest first: the runner, the model that drives it, the benches that drive both
LAYERS = ("sim", "model", "bench")


def module_name(root, path):
    parts = list(path.relative_to(root).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root, path):
    """(line, module) of every import in a file, at the top or inside a function, with relative imports resolved and
    import_module("...") or __import__("...") calls on a literal name counted too."""
    name = module_name(root, path)
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            # each name as module.name, whether it is a module or a name that the module holds
            if node.level - 1 >= len(package):
                raise ValueError(f"{path}:{node.lineno}: a relative import reaches above the project")
            base = package[:len(package) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            found += [(node.lineno, f"{module}.{alias.name}") for alias in node.names]
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            called = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", None)
            if called in ("import_module", "__import__") and isinstance(node.args[0].value, str):
                found.append((node.lineno, node.args[0].value))
    return found


def upward_imports(root):
    """Modules read in each layer, and every import from a layer into one above it as (file, line, module)."""
    rank = {layer: k for k, layer in enumerate(LAYERS)}
    read = {layer: 0 for layer in LAYERS}
    upward = []
    for layer in LAYERS:
        for path in sorted((root / layer).rglob("*.py")):
            read[layer] += 1
            for line, module in imports(root, path):
                top = module.split(".")[0]
                if rank.get(top, -1) > rank[layer]:
                    upward.append((str(path.relative_to(root)), line, module))
    return read, upward


def test_no_layer_imports_one_above_it():
    read, upward = upward_imports(ROOT)
    assert all(count > 1 for count in read.values()), f"too few modules found: {read}"
    assert upward == [], "imports into a layer above: " + "; ".join(f"{path}:{line} {module}" for path, line, module in upward)


def test_the_project_is_read_with_its_own_imports():
    found = {module for _, module in imports(ROOT, ROOT / "bench" / "loop.py")}
    assert {"model.match", "model.loop.N", "sim.cosim", "bench.mismatch"} <= found


def plant(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_planted_upward_imports_are_caught(tmp_path):
    plant(tmp_path, {
        "sim/__init__.py": "",
        "sim/edges.py": "import math\n",
        "sim/spice.py": "from . import edges\nfrom .edges import math\n",
        "sim/runner.py": "from model import run\n",
        "sim/late.py": "def table():\n    from bench import blocks\n    return blocks\n",
        "sim/dotted.py": "import bench.loop as closed\n",
        "model/__init__.py": "",
        "model/run.py": "from sim import edges, spice\n\nfrom . import params\n",
        "model/params.py": "",
        "model/budget.py": "import importlib\n\n\ndef main():\n    return importlib.import_module('bench.loop')\n",
        "model/loop.py": "from bench.loop import N\n",
        "bench/__init__.py": "",
        "bench/loop.py": "from model import run\nfrom sim import spice\n\nfrom . import blocks\n",
        "bench/blocks.py": "",
    })
    read, upward = upward_imports(tmp_path)
    assert read == {"sim": 6, "model": 5, "bench": 3}
    assert sorted(upward) == [("model/budget.py", 5, "bench.loop"), ("model/loop.py", 1, "bench.loop.N"),
                              ("sim/dotted.py", 1, "bench.loop"), ("sim/late.py", 2, "bench.blocks"),
                              ("sim/runner.py", 1, "model.run")]


def test_a_relative_import_resolves_to_its_own_package(tmp_path):
    plant(tmp_path, {"model/__init__.py": "from . import run\n", "model/run.py": "from .params import read\nfrom . import loop\n"})
    assert imports(tmp_path, tmp_path / "model" / "__init__.py") == [(1, "model.run")]
    assert imports(tmp_path, tmp_path / "model" / "run.py") == [(1, "model.params.read"), (2, "model.loop")]
