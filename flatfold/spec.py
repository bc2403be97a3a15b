"""Primitive specs: Python files of calls such as Pair(...), read and validated before anything is drawn."""
from __future__ import annotations

from pathlib import Path


class SpecError(ValueError):
    """A refused spec: names the file, the field and the allowed range."""

    def __init__(self, path, field: str, message: str):
        self.path, self.field = str(path), field
        super().__init__(f"{path}: {field}: {message}")


def load(path) -> list:
    """Every primitive spec in a spec file, each validated against the kit; SpecError on the first fault."""
    from .primitives.pair import Pair

    path = Path(path)
    if not path.is_file():
        raise SpecError(path, "file", "spec file is missing")
    made: list = []

    def record(cls):
        def make(*args, **kwargs):
            try:
                spec = cls(*args, **kwargs)
            except TypeError as e:
                raise SpecError(path, cls.__name__, str(e)) from None
            made.append(spec)
            return spec
        return make

    namespace = {"__builtins__": {}, "Pair": record(Pair)}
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
        raise SpecError(path, "file", "no primitive spec (Pair(...)) in the file")
    names = [s.name for s in made]
    if len(set(names)) != len(names):
        raise SpecError(path, "name", "two specs share a name")
    for s in made:
        s.validate(path)
    return made
