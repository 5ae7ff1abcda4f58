import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).parent.parent
LOG = "Circuit: * run at tt, 1.8 v, 27 c\ndone_time = 5.031e-07\ncount = 64\ntimeout = 0\n"


def write_wave(path, time, *signals):
    columns = [column for signal in signals for column in (time, signal)]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def post(script, folder, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                            text=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return result.returncode, result.stdout, result.stderr.strip()


# BAND SWITCH
def switch_folder(folder, after_hz=3.18e9, stop=240e-9):
    # the low band to the quench at 60 ns, the restart at 100 ns
    time = np.arange(0.0, stop + 1e-13, 5e-12)
    running = (time < 60e-9) | (time > 100e-9)
    clock = np.where(time < 80e-9, np.sin(2 * math.pi * 2.12e9 * time), np.sin(2 * math.pi * after_hz * time))
    write_wave(folder / "switch_wave.txt", time, 0.3 * clock * running, 0.5 * clock * running)
    (folder / "run.log").write_text(LOG)


def test_band_switch_to_the_high_band(tmp_path):
    switch_folder(tmp_path)
    code, out, err = post("post_band_switch.py", tmp_path)
    assert code == 0, err
    assert "freq_ghz = 3.18000" in out
    assert "reject_bound = 1" in out
    assert "wrong_band = 0" in out


def test_band_switch_left_in_the_low_band_fails(tmp_path):
    switch_folder(tmp_path, after_hz=2.12e9)
    code, out, err = post("post_band_switch.py", tmp_path)
    assert code == 0, err
    assert "wrong_band = 1" in out
    assert "wrong band: the high band runs at 2.1200 GHz" in out


def test_band_switch_cut_short_fails(tmp_path):
    switch_folder(tmp_path, stop=200e-9)
    code, _, err = post("post_band_switch.py", tmp_path)
    assert code != 0
    assert len(err.splitlines()) == 1 and "after the record ends" in err


# RUN
def run_folder(folder, clock_hz, stop=530e-9):
    time = np.arange(0.0, stop + 1e-13, 5e-12)
    on = time > 5e-9
    clock = 0.3 * np.sin(2 * math.pi * clock_hz * time) * on
    tank = 0.5 * np.sin(2 * math.pi * clock_hz * time) * on
    write_wave(folder / "run_wave.txt", time, clock, tank, tank, np.full(time.size, 0.015))
    (folder / "run.log").write_text(LOG)


def test_high_band_run_in_the_low_mode_fails(tmp_path):
    run_folder(tmp_path, 2.12e9)
    code, out, err = post("post_run.py", tmp_path, "--band", "high", "--enable-ns", "5")
    assert code == 0, err
    assert "wrong_band = 1" in out
    assert "wrong band: the high band runs at 2.1200 GHz" in out


def test_run_cut_short_fails(tmp_path):
    run_folder(tmp_path, 3.18e9, stop=300e-9)
    code, _, err = post("post_run.py", tmp_path, "--band", "high", "--enable-ns", "5")
    assert code != 0
    assert len(err.splitlines()) == 1 and "after the record ends" in err


def test_run_in_its_band(tmp_path):
    run_folder(tmp_path, 3.18e9)
    code, out, err = post("post_run.py", tmp_path, "--band", "high", "--enable-ns", "5")
    assert code == 0, err
    assert "freq_ghz = 3.18000" in out
    assert "reject_bound = 1" in out
    assert "wrong_band = 0" in out
