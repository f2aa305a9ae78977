import csv
import subprocess

# outputs of the make targets, which the runs that they record leave changed behind them
OUTPUTS = ["doc/records", "doc/curves/*.png", "doc/datasheet.rst", "doc/crossings.rst", "doc/*_layout.png", "doc/layout",
           "models/pga_ota_*.spice"]


class RevisionError(RuntimeError):
    pass


def git(root, *arguments):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RevisionError(f"git {' '.join(arguments)} failed in {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def revision(root):
    """The checkout's short commit, with a note where its sources differ from it."""
    head = git(root, "rev-parse", "--short", "HEAD")
    changed = git(root, "status", "--porcelain", "--", ".", *(f":(exclude){path}" for path in OUTPUTS))
    return f"{head} with uncommitted changes" if changed else head


def write_stamped(path, columns, rows, stamp):
    """A record table whose first line names what generated it, then a csv header and one row a dict."""
    with open(path, "w", newline="") as stream:
        stream.write(f"# {stamp}\n")
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
