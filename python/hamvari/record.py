# ----------------------------------------------------------------------
# record.py  the run a written record comes from
# ----------------------------------------------------------------------

import subprocess


def stamp(tool):
    """Commit of the run, and the files outside doc/ that differ from it.

    `tool` names the script in the message of a git command that fails.
    """
    def git(*arguments):
        done = subprocess.run(["git", *arguments], capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"{tool}: git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = [path for path in git("diff", "--name-only", "HEAD").split()
               if not path.startswith("doc/")]
    tree = f"with uncommitted changes to {', '.join(changed)}" if changed else "clean tree"
    return f"commit {commit} ({tree})"
