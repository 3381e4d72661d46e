import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_dac_netlist_matches_its_generator():
    result = subprocess.run([sys.executable, "cells/trim_dac.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_recal_stimulus_matches_its_generator():
    result = subprocess.run([sys.executable, "benches/recal_stimulus.py", "--check"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
