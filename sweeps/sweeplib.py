"""What the sweeps outside CI share (sweeps/crossings.py, sweeps/cal_range.py): a copy of the
project's files as the working tree holds them, the tree's name for the record, the figures a
run printed, and a generated table written between markers into the design notes."""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOTES = "doc/design-notes.md"


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)}: {r.stderr.strip()}")
    return r.stdout


def tree():
    """HEAD's short hash, and the files that differ from it, for the record of a run."""
    head = git("rev-parse", "--short", "HEAD").strip()
    dirty = [ln for ln in git("status", "--porcelain").splitlines() if ln.strip()]
    if not dirty:
        return head
    return head + " with uncommitted changes (" + ", ".join(sorted(ln[3:] for ln in dirty)) + ")"


def copy_tree(dest, built=("build/rtl/trim_sar_cosim.vvp",)):
    """Copy the project's files (tracked and untracked, not ignored, as the working tree holds
    them) and the built files named in `built` into dest, emptied first. A missing built file
    is an error (make rtl, make layout)."""
    shutil.rmtree(dest, ignore_errors=True)
    for rel in git("ls-files", "-z", "--cached", "--others", "--exclude-standard").split("\0"):
        src = os.path.join(ROOT, rel)
        if rel and os.path.isfile(src):
            os.makedirs(os.path.dirname(os.path.join(dest, rel)) or dest, exist_ok=True)
            shutil.copy2(src, os.path.join(dest, rel))
    for rel in built:
        src = os.path.join(ROOT, rel)
        if not os.path.isfile(src):
            raise RuntimeError(f"{rel} is missing (make rtl / make layout)")
        os.makedirs(os.path.dirname(os.path.join(dest, rel)), exist_ok=True)
        shutil.copy2(src, os.path.join(dest, rel))


def read_figures(path):
    """The "name = number" lines that benches/measure.py printed into a run's post.log. A line
    of that form whose value is not a number is an error, never skipped."""
    figs = {}
    with open(path) as f:
        for ln in f:
            m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", ln)
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise ValueError(f"{path}: unreadable figure: {ln.strip()}")
    return figs


def write_section(heading, begin, end, text):
    """Put text (which starts with begin and ends with end) into the design notes: in place of
    the old text between the markers, else right under heading, else in a new section at the
    end. Text outside the markers is kept."""
    path = os.path.join(ROOT, NOTES)
    with open(path) as f:
        doc = f.read()
    if begin in doc and end in doc:
        doc = doc[:doc.index(begin)] + text + doc[doc.index(end) + len(end):]
    elif heading in doc:
        i = doc.index(heading) + len(heading)
        doc = doc[:i] + "\n\n" + text + doc[i:]
    else:
        doc = doc.rstrip("\n") + "\n\n" + heading + "\n\n" + text + "\n"
    with open(path, "w") as f:
        f.write(doc)
