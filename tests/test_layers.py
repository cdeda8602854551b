import ast
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "erta" / "liberty"


def erta_imports(folder, package="erta.liberty"):
    """{file name: erta modules it imports}, relative imports resolved against package."""
    found = {}
    for path in sorted(Path(folder).glob("*.py")):
        names = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                names |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
                module = ".".join(base + ([node.module] if node.module else []))
                names |= {module} | {f"{module}.{alias.name}" for alias in node.names}
        found[path.name] = {name for name in names if name.split(".")[0] == "erta"}
    return found


def characterise_imports(folder):
    return {name: sorted(module for module in modules if module.startswith("erta.characterise"))
            for name, modules in erta_imports(folder).items()
            if any(module.startswith("erta.characterise") for module in modules)}


# The Liberty layer sits below characterisation

def test_liberty_imports_nothing_from_characterise():
    assert characterise_imports(LIBERTY) == {}


def test_loading_every_liberty_module_loads_no_characterise_module():
    modules = [f"erta.liberty.{path.stem}" for path in sorted(LIBERTY.glob("*.py")) if path.stem != "__init__"]
    script = (f"import sys\nfor name in {modules!r}:\n    __import__(name)\n"
              "print(' '.join(sorted(name for name in sys.modules if name.startswith('erta.characterise'))))")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == ""


def test_an_import_from_characterise_is_found(tmp_path):
    copy = tmp_path / "liberty"
    shutil.copytree(LIBERTY, copy, ignore=shutil.ignore_patterns("__pycache__"))
    when = copy / "when.py"
    text = when.read_text()
    assert "from .function import" in text
    when.write_text(text.replace("from .function import", "from ..characterise.logic import", 1))
    (copy / "extra.py").write_text("import erta.characterise.planning\n")
    assert characterise_imports(copy) == {"extra.py": ["erta.characterise.planning"],
                                          "when.py": ["erta.characterise.logic", "erta.characterise.logic.Function",
                                                      "erta.characterise.logic.FunctionError",
                                                      "erta.characterise.logic.vectors"]}


def test_a_garbled_module_fails(tmp_path):
    (tmp_path / "broken.py").write_text("from .. import (\n")
    with pytest.raises(SyntaxError):
        erta_imports(tmp_path)
