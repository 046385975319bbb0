"""make help and the layout plot's Python"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    done = subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def test_help_gives_every_phony_target_a_line():
    done = make("help")
    assert done.returncode == 0
    listed = dict(re.findall(r"(?m)^  ([a-z][a-z-]*) +(\S.*)$", done.stdout))
    phony = re.search(r"(?m)^\.PHONY:(.*)$", (ROOT / "Makefile").read_text())[1].split()
    missing = [target for target in phony if target not in listed and target != "venv"]
    assert missing == []
    assert "FOUT=3.0e9 (Hz)" in listed["bringup"]
    assert "RUN=" in listed["layout-plot"]


def test_plain_make_still_builds_the_models():
    done = make("-pq", "all")
    assert re.search(r"(?m)^\.DEFAULT_GOAL := all$", done.stdout)


@pytest.mark.parametrize("python, message", [
    ("", "layout-plot: PYTHON_EXE is empty; set it to a Python with the klayout module"),
    (".venv/bin/python", "layout-plot: PYTHON_EXE=.venv/bin/python cannot import the klayout module"),
    ("/nonexistent/python", "layout-plot: PYTHON_EXE=/nonexistent/python cannot import the klayout module"),
])
def test_layout_plot_names_a_python_without_klayout(python, message):
    done = make("layout-plot", "RUN=flow run of nothing", f"PYTHON_EXE={python}", "FLOW_RUN=/nonexistent")
    assert done.returncode != 0
    assert message in done.stderr
    assert "plot_layout.py" not in done.stdout


def test_layout_plot_needs_a_run_name():
    done = make("layout-plot", "FLOW_RUN=/nonexistent")
    assert done.returncode != 0
    assert "layout-plot: name the run" in done.stderr
