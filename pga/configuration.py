import tomllib
from pathlib import Path


class ConfigurationError(ValueError):
    pass


def documents(path, root, error=ConfigurationError):
    """A sign-off configuration and every file that it includes, in turn, as (path, data) with the top first.

    A missing or unreadable file raises error, so that each caller keeps its own kind of failure."""
    root = Path(root)
    found, pending, seen = [], [Path(path)], set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        full = current if current.is_absolute() else root / current
        if not full.is_file():
            raise error(f"{current}: no such configuration")
        try:
            data = tomllib.loads(full.read_text())
        except tomllib.TOMLDecodeError as problem:
            raise error(f"{current}: {problem}") from None
        found.append((current, data))
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return found
