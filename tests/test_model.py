# Frequency model tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slato import model  # noqa: E402

NETLIST = """* core
.subckt slato_core vdd vss en enb vbp vbn osc armb
X1 ramp vss sky130_fd_pr__cap_mim_m3_1 l=26.5 w=26.5
.ends slato_core
"""


def corner_files(folder, netlist=NETLIST):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.8"}


def fake_ngspice(folder, script):
    # Put a stand-in ngspice first on the path
    tools = folder / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return f"{tools}{os.pathsep}{os.environ['PATH']}"


def run_model(environment):
    print("running python3 -m slato.model")
    return subprocess.run([sys.executable, "-m", "slato.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# Equations

def test_equivalent_step_of_an_ideal_step():
    t = np.linspace(0, 100e-6, 1001)
    current = np.where(t < 37e-6, 20e-9, -18e-9)
    assert model.equivalent_step(t, current, 10e-6, 90e-6, 20e-9, 18e-9) == pytest.approx(37e-6, abs=0.2e-6)


def test_equivalent_step_counts_a_lost_charge():
    # A dip of 2 nA for 10 us after the step costs 20 fC, or 20 fC / 38 nA later
    t = np.linspace(0, 100e-6, 10001)
    current = np.where(t < 37e-6, 20e-9, -18e-9) + np.where((t > 40e-6) & (t < 50e-6), 2e-9, 0)
    expected = 37e-6 + 20e-15 / 38e-9
    assert model.equivalent_step(t, current, 10e-6, 90e-6, 20e-9, 18e-9) == pytest.approx(expected, abs=0.02e-6)


def test_charge_noise_of_white_current():
    # White noise of density S over a window T gives a charge variance of S T / 2
    f = np.logspace(0, 9, 20001)
    density = np.full_like(f, 1e-26)
    assert model.charge_noise(f, density, 50e-6) == pytest.approx(1e-26 * 50e-6 / 2, rel=0.01)


def test_crossings_interpolate_both_ways():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    times, levels = model.crossings(t, v, 0.25)
    assert list(times) == pytest.approx([0.25, 2.75])
    assert list(levels) == [1, -1]


# Failures

def test_missing_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run_model(environment)
    assert result.returncode == 2
    assert result.stderr.startswith("error: model: SIGNOFF_DIR")


def test_netlist_without_timing_capacitor(tmp_path):
    environment = dict(os.environ, **corner_files(tmp_path, NETLIST.replace("X1 ramp", "X1 top")))
    result = run_model(environment)
    assert result.returncode == 2
    assert "no MIM capacitor on ramp" in result.stderr


def test_ngspice_missing(tmp_path):
    environment = dict(os.environ, **corner_files(tmp_path), PATH=str(tmp_path / "nowhere"))
    result = run_model(environment)
    assert result.returncode == 2
    assert "ngspice cannot run" in result.stderr


@pytest.mark.parametrize("script, fragment", [
    ("exit 1\n", "ngspice exited with 1 on schmitt.sp"),
    ("echo 'Error: unknown subckt: slato_buf'\n", "schmitt.sp failed: Error: unknown subckt"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "schmitt.sp failed"),
    ("exit 0\n", "schmitt.sp wrote no schmitt.dat"),
    ("printf ' time ramp osc\\n 0 0 0\\n 1e-6 0 0' > schmitt.dat\n", "schmitt.dat is truncated"),
], ids=["exit", "error", "timestep", "no_record", "truncated"])
def test_simulation_failures(tmp_path, script, fragment):
    environment = dict(os.environ, **corner_files(tmp_path), PATH=fake_ngspice(tmp_path, script))
    result = run_model(environment)
    assert result.returncode == 2
    assert result.stdout.startswith("running schmitt.sp")
    assert "=" not in result.stdout
    assert fragment in result.stderr
