import importlib.util
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]


def load(study, script="run"):
    spec = importlib.util.spec_from_file_location(f"{study}_{script}", REPOSITORY / "studies" / study / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
