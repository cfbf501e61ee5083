"""Output folders of the commands."""

from pathlib import Path

# Write and remove this file to prove that a folder takes new files
PROBE_NAME = ".obmove_write_check"


class FolderError(Exception):
    """An output folder that a command cannot write."""


def output_folder(option, path):
    """Create an output folder and check that it takes files, naming its option on failure."""
    path = Path(path)

    # Refuse a file where a folder belongs
    if path.exists() and not path.is_dir():
        raise FolderError(f"{option} {path} names a file, not a folder")

    # Create the folder and write a probe file
    try:
        path.mkdir(parents=True, exist_ok=True)
        probe = path / PROBE_NAME
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        reason = error.strerror or str(error)
        raise FolderError(f"{option} {path} cannot be written: {reason}") from None
    return path
