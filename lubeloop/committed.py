"""Comparison of a generated file with its committed copy, for the --check of a generator."""

import difflib
import sys
from pathlib import Path


def compare(text, path, tool, what, quiet=False):
    """0 when the committed file at path reads exactly as text, else 1 with the lines that
    differ; 2 when it cannot be read. tool prefixes the messages, what names the generator."""
    try:
        committed = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"{tool}: error: cannot read {path}: {getattr(error, 'strerror', None) or error}", file=sys.stderr)
        return 2
    if committed == text:
        if not quiet:
            print(f"{path} is what {what} gives")
        return 0
    lines = difflib.unified_diff(committed.splitlines(), text.splitlines(), fromfile=str(path),
                                 tofile=f"{what} now", n=0, lineterm="")
    print("\n".join(lines))
    print(f"{tool}: {path} differs from what {what} gives now")
    return 1
