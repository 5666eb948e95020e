import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit(paths=(), unknown="no commit (not a git checkout)"):
    """Short hash of HEAD for a run's record, with ' with local changes' where tracked files
    (every one, or those under paths) differ from it; unknown where git cannot name HEAD."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return unknown
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths],
                             cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")
