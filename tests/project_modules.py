"""Project scripts loaded as modules for the tests"""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Make the model package importable
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load(path):
    """Load the project's Python file at path, relative to the root, as a module."""
    path = ROOT / path
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
