# ============================================================================
# __init__.py  kensize, sizing of capless LDO regulators
# ============================================================================

import os
import tempfile
from pathlib import Path

__version__ = "0.1.0"


class KensizeError(Exception):
    """An error that kensize reports to the user in one plain line."""

    status = 1


def write_atomic(path, data):
    """Writes bytes through a temporary file beside the path. An unchanged file is left as it is."""
    path = Path(path)
    if path.is_file() and path.read_bytes() == data:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
    return True


def write_output(path, text):
    """Writes a command's output file and says so, or stops with the reason."""
    try:
        write_atomic(path, text.encode())
    except OSError as error:
        raise KensizeError(f"cannot write {path}: {error.strerror}") from None
    print(f"wrote {path}")
