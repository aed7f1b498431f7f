"""Figures that the test cases hand to the bench script."""

import json
import os
from pathlib import Path


def record(key, value):
    path = Path(os.environ["LOGIC_RECORD"])
    figures = json.loads(path.read_text()) if path.is_file() else {}
    if isinstance(value, dict):
        figures.setdefault(key, {}).update(value)
    else:
        figures[key] = value
    path.write_text(json.dumps(figures, indent=1))
