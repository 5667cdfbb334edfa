# ----------------------------------------------------------------------------
# revision.py   commit that a generated document names
# ----------------------------------------------------------------------------

import subprocess


class RevisionError(Exception):
    pass


def describe(root):
    """Short commit of the work tree, marked when tracked files differ from it."""
    def git(*words):
        try:
            result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError) as error:
            raise RevisionError(f"git {' '.join(words)} failed in {root} ({error})") from None
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"{head} with uncommitted changes" if changed else head
