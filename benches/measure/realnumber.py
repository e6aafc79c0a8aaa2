"""model/model.py, the runner of the real-number model, loaded by its path because benches/model.py has its name."""

import importlib.util
from pathlib import Path

_SPEC = importlib.util.spec_from_file_location("realnumber_model", Path(__file__).resolve().parents[2] / "model/model.py")
model = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model)
