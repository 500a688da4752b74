import os
from pathlib import Path


class ProjectError(Exception):
    pass


def root_of(start=None):
    """The nearest folder at or above start that holds pyproject.toml, signoff/ and benches/."""
    start = Path(start or os.getcwd()).resolve()
    for folder in [start, *start.parents]:
        if (folder / "pyproject.toml").is_file() and (folder / "signoff").is_dir() and (folder / "benches").is_dir():
            return folder
    raise ProjectError(f"{start} is not inside a kusp project (no folder above it holds pyproject.toml, signoff/ and benches/)")
