"""The core generator loads the kit's PyCell library from a temporary folder of its own."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Print every preprocessed module the import opens, then the shared temporary folder
PROBE = """
import sys, tempfile
sys.addaudithook(lambda event, args: event == "open" and str(args[0]).endswith("_pre.py") and print("opened", args[0]))
sys.path.insert(0, "layout")
import core
print("shared", tempfile.gettempdir())
"""


def probe(temporary):
    result = subprocess.run([sys.executable, "-c", PROBE], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": str(temporary)}, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" ", 1) for line in result.stdout.splitlines()]
    opened = [Path(path) for word, path in lines if word == "opened"]
    shared = [Path(path) for word, path in lines if word == "shared"]
    return opened, shared


def test_modules_load_from_a_private_folder(tmp_path):
    opened, shared = probe(tmp_path)
    assert opened, "the kit wrote no preprocessed module, so this test no longer sees the hazard"
    assert shared == [tmp_path]
    for path in opened:
        assert path.parent != tmp_path
        assert path.parent.parent == tmp_path
        assert path.parent.name.startswith("twigdac-pycell-")
    assert len({path.parent for path in opened}) == 1
    assert list(tmp_path.iterdir()) == []


def test_parallel_imports_all_succeed(tmp_path):
    # Without a private folder, one run deletes a module that another is loading
    runs = [subprocess.Popen([sys.executable, "-c", PROBE], cwd=ROOT, stdout=subprocess.DEVNULL,
                             stderr=subprocess.PIPE, text=True, env={**os.environ, "TMPDIR": str(tmp_path)})
            for _ in range(4)]
    for run in runs:
        assert run.wait(timeout=120) == 0, run.stderr.read()
