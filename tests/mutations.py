"""Plants each patch of tests/mutations in a copy of the project, and checks that some test then fails."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "mutations"
COPIED = ("mallard", "tests")
SKIPPED = (".git", ".pytest_cache")


def copy_project(folder):
    """mallard/ and tests/ copied, and every other entry linked, since some tests read bench/ and analog/."""
    for entry in ROOT.iterdir():
        if entry.name in COPIED:
            shutil.copytree(entry, folder / entry.name, ignore=shutil.ignore_patterns("__pycache__"))
        elif entry.name not in SKIPPED:
            (folder / entry.name).symlink_to(entry)


def apply(patch, folder):
    """Whether the patch applies exactly, to copied files only."""
    targets = re.findall(r"(?m)^\+\+\+ b/(\S+)", patch.read_text())
    if not targets or any(Path(target).parts[0] not in COPIED for target in targets):
        return False
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--silent", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    return result.returncode == 0


def pytest(folder):
    """pytest's exit code in the copy, and the first test that failed."""
    # The copy's test runs keep their own core tickets in their own temporary folder, so that their
    # few small ngspice runs don't queue behind bench runs elsewhere on the machine.
    temporary = folder / "tmp"
    temporary.mkdir()
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", TMPDIR=str(temporary), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"],
                            cwd=folder, env=environment, capture_output=True, text=True)
    failed = re.search(r"(?m)^(?:FAILED|ERROR) (\S+)", result.stdout)
    return result.returncode, failed.group(1) if failed else None


def check(patch=None):
    with tempfile.TemporaryDirectory(prefix="mallard-mutation-") as name:
        folder = Path(name)
        copy_project(folder)
        if patch is not None and not apply(patch, folder):
            return "patch does not apply", False
        code, failed = pytest(folder)
    if patch is None:
        return ("tests pass", True) if code == 0 else (f"tests fail before any patch ({failed or f'exit {code}'})", False)
    if code == 1:
        return f"caught by {failed}", True
    if code == 0:
        return "not caught", False
    return f"pytest stopped with exit code {code}", False


def main(names):
    patches = sorted(PATCHES.glob("*.patch"))
    if names:
        patches = [patch for patch in patches if patch.stem in names]
    text, ok = check()
    print(f"unpatched: {text}", flush=True)
    if not ok:
        return 1
    every = True
    with ThreadPoolExecutor(min(len(patches), os.cpu_count() or 1) or 1) as pool:
        for patch, (text, ok) in zip(patches, pool.map(check, patches)):
            every = every and ok
            print(f"{patch.stem}: {text}", flush=True)
    return 0 if every and patches else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
