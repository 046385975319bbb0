"""Plot scripts name their runs"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

FREF = 250e6


def script(name, *arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / name), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_known_commit_gives_the_short_name():
    assert runs.known_commit("HEAD") == head()
    with pytest.raises(runs.RunNameError, match="'nokit' is not a commit"):
        runs.known_commit("nokit")


# Tuning plot

def tuning_csv(path):
    rows = ["band,vctrl_v,freq_ghz,kvco_ghz_per_v,kvco_over_f_per_v,ivco_ma,periods"]
    for band in range(32):
        for level in (0.2, 0.3, 0.4, 0.5):
            rows.append(f"{band},{level},{4.5 - 0.09 * band + 0.8 * (level - 0.2):.5f},0.8,0.2,0.5,20")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_tuning_plot_names_its_run(tmp_path):
    out = tmp_path / "tuning.png"
    done = script("plot_tuning.py", tuning_csv(tmp_path / "osc_tuning.csv"), out, "--commit", "HEAD", "--corner", "ss")
    assert done.returncode == 0
    assert f"osc bench at ss, commit {head()}, schematic" in done.stdout
    assert out.stat().st_size > 1000


def test_tuning_plot_refuses_an_unknown_commit(tmp_path):
    out = tmp_path / "tuning.png"
    done = script("plot_tuning.py", tuning_csv(tmp_path / "osc_tuning.csv"), out, "--commit", "nokit")
    assert done.returncode != 0
    assert "'nokit' is not a commit of this repository" in done.stderr
    assert not out.exists()


# Lock plot

def loop_folder(folder, steps=40):
    """A loop bench folder with a settling run that decays from 100 ps and a model deck that reads zero error."""
    (folder / "loop").mkdir(parents=True)
    time_axis = np.arange(0, steps / FREF, 0.02 / FREF)
    error = 100e-12 * np.exp(-time_axis / 40e-9)
    reference = 0.35 - 0.35 * np.cos(2 * np.pi * FREF * time_axis)
    feedback = 0.35 - 0.35 * np.cos(2 * np.pi * FREF * (time_axis - error))
    columns = [column for wave in (reference, feedback, error, np.full_like(time_axis, 0.35))
               for column in (time_axis, wave)]
    np.savetxt(folder / "loop" / "settle.dat", np.column_stack(columns))
    (folder / "model_cycles.sp").write_text("* model stand-in\nverror error 0 0\n.control\ntran 1n 10n 0 1n uic\n"
                                            "write model_cycles.raw v(error)\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_lock_plot_names_its_run(tmp_path):
    out = tmp_path / "lock.png"
    done = script("plot_lock.py", loop_folder(tmp_path / "loop-tt"), "--commit", "HEAD", "--corner", "tt", "--name",
                  "sign-off run", "--out", out)
    assert done.returncode == 0
    assert f"plot of sign-off run, loop bench at tt, commit {head()}, schematic and model" in done.stdout
    worst = re.search(r"largest difference ([\d.]+) ps", done.stdout)
    assert worst and 90 < float(worst[1]) <= 100
    assert out.stat().st_size > 1000


def test_lock_plot_needs_a_commit(tmp_path):
    done = script("plot_lock.py", loop_folder(tmp_path / "loop-tt"), "--out", tmp_path / "lock.png")
    assert done.returncode != 0
    assert "--commit" in done.stderr
    done = script("plot_lock.py", tmp_path / "loop-tt", "--commit", "nokit", "--out", tmp_path / "lock.png")
    assert done.returncode != 0
    assert "'nokit' is not a commit of this repository" in done.stderr
