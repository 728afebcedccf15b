# Commit of the working tree

import subprocess

from .errors import UgrafitError


def describe():
    """The short commit and whether the tracked files differ from it, for the line of a report that names its run."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise UgrafitError(f"git gave no commit to name the run by: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")
