from __future__ import annotations

from pathlib import Path

from .errors import SpecError
from .primitives import PRIMITIVES


def load(path) -> list:
    """Every primitive spec in a spec file, each validated against the kit; SpecError on the first fault."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(path, "file", "spec file is missing")
    made: list = []

    def record(name, cls):
        def make(*args, **kwargs):
            try:
                spec = cls(*args, **kwargs)
            except TypeError as e:
                raise SpecError(path, name, str(e)) from None
            made.append(spec)
            return spec
        return make

    namespace = {"__builtins__": {}}
    namespace.update((name, record(name, cls)) for name, cls in PRIMITIVES.items())
    try:
        code = compile(path.read_text(), str(path), "exec")
        exec(code, namespace)
    except SpecError:
        raise
    except SyntaxError as e:
        raise SpecError(path, "syntax", f"line {e.lineno}: {e.msg}") from None
    except Exception as e:  # a garbled file: name it, never pass it on
        raise SpecError(path, "file", f"{type(e).__name__}: {e}") from None
    if not made:
        calls = ", ".join(f"{name}(...)" for name in PRIMITIVES)
        raise SpecError(path, "file", f"no primitive spec ({calls}) in the file")
    names = [s.name for s in made]
    if len(set(names)) != len(names):
        raise SpecError(path, "name", "two specs share a name")
    for s in made:
        s.validate(path)
    return made
