import subprocess

from tools import stamp


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


def test_commit_names_head_and_local_changes(tmp_path, monkeypatch):
    git(tmp_path, "init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/a.spice").write_text("one\n")
    (tmp_path / "notes.txt").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "first")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    monkeypatch.setattr(stamp, "ROOT", tmp_path)
    assert stamp.commit() == head
    (tmp_path / "notes.txt").write_text("two\n")
    assert stamp.commit() == f"{head} with local changes"
    # a change outside the named paths leaves them clean
    assert stamp.commit(("cells",)) == head
    (tmp_path / "cells/a.spice").write_text("two\n")
    assert stamp.commit(("cells",)) == f"{head} with local changes"
    # untracked files do not count
    git(tmp_path, "checkout", "-q", "--", ".")
    (tmp_path / "cells/new.spice").write_text("new\n")
    assert stamp.commit() == head


def test_commit_outside_a_checkout_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(stamp, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert stamp.commit() == "no commit (not a git checkout)"
    assert stamp.commit(unknown=None) is None
