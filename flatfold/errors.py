class SpecError(ValueError):
    """A refused spec: names the file, the field and the allowed range."""

    def __init__(self, path, field: str, message: str):
        self.path, self.field = str(path), field
        super().__init__(f"{path}: {field}: {message}")
