# ----------------------------------------------------------------------------
# configuration.py  corners and rows of a signoff configuration
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path


def load_config(path, root):
    """Corners and rows of a configuration, its includes' first; includes are relative to root.

    A missing file raises FileNotFoundError."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no configuration {path}")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_rows = load_config(Path(root) / include, root)
        corners += inner_corners
        rows += inner_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])
