"""Run names for plots"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunNameError(ValueError):
    pass


def git(*arguments):
    return subprocess.run(["git", "--no-optional-locks", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def head_commit():
    """The checked-out commit, marked when the tree has changes or git cannot tell."""
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"{head} with local changes" if dirty else head


def known_commit(name):
    """The short name of a commit of this repository, or an error for a name that is none."""
    try:
        return git("rev-parse", "--short", "--verify", "--quiet", f"{name}^{{commit}}")
    except (OSError, subprocess.CalledProcessError):
        raise RunNameError(f"{name!r} is not a commit of this repository") from None


def title_line(bench, corner, commit, source):
    """The line that names a plot's run, as 'osc bench at tt, commit 1a2b3c4, schematic'."""
    return f"{bench} bench at {corner}, commit {commit}, {source}"
