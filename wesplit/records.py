# ------------------------------------------------------------------------------
# records.py
# What the records under doc/records/ say of the tree that made them
# ------------------------------------------------------------------------------

import subprocess


# The commit that a record was made from. Changes under doc/ are left out,
# because the records themselves lie there and are written by the run.
def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":!doc"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {head}" + (" with local changes" if changed else "")


# gain_low of each mode, as the records name the modes
GAIN_MODES = {"high gain": 0, "low gain": 1}
