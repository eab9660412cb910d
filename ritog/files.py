# ==============================================================
# files.py  Writing generated files in one step
# ==============================================================

import os
import tempfile
from pathlib import Path


def replace(text, path):
    """Write text to path through a file beside it, so that a reader never
    sees half a file. A file that holds text already keeps its time, which
    make compares. Raises OSError."""
    path = Path(path)
    temporary = None
    try:
        if path.is_file() and path.read_text(encoding="utf-8", errors="replace") == text:
            return
        path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", encoding="utf-8", newline="\n",
                                         dir=path.parent, delete=False,
                                         prefix=f".{path.name}.") as handle:
            temporary = Path(handle.name)
            handle.write(text)
        temporary.chmod(0o644)
        os.replace(temporary, path)
    except BaseException:
        if temporary:
            temporary.unlink(missing_ok=True)
        raise
