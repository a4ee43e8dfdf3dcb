# ------------------------------------------------------------------
# results.py   name = value results that a deck writes
# ------------------------------------------------------------------
import math
from pathlib import Path


def read_results(path, names):
    """The 'name = value' lines that a deck prints to its result file, each exactly once and finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: results are missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        name = fields[0].strip().lower()
        if name not in names:
            raise ValueError(f"{path}:{number}: unexpected result {name!r}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: value of {name} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value of {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: results missing: {', '.join(missing)}")
    return values
