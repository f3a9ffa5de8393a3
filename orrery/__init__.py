"""orrery: a noise-scalable quad-core LC VCO on IHP SG13G2."""
import os
from pathlib import Path


def write_atomic(path: Path, text: str) -> Path:
    """Write through a temporary name, so a failed step never leaves a half-written file."""
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
