# SLATO qualifier bench

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
QUALIFIER = ROOT / "digital" / "slato_qual.sv"
COCOTB_BENCH = ROOT / "benches" / "qual_bench.py"
RESET_BENCH = ROOT / "benches" / "qual_reset.sv"
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"


class QualError(Exception):
    pass


def say(text):
    print(f"qual: {text}", flush=True)


def show(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def load_runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        # Use the project's venv when this Python lacks cocotb
        if VENV_PYTHON.exists() and Path(sys.executable) != VENV_PYTHON:
            os.execv(VENV_PYTHON, [str(VENV_PYTHON), "-m", "slato.qual", *sys.argv[1:]])
        raise QualError("cocotb is not installed (make build/venv/.installed makes the venv)") from None
    return get_runner("icarus")


def defined_tests():
    text = COCOTB_BENCH.read_text(encoding="utf-8")
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


# Run the cocotb bench and count its failed checks
def run_cocotb(folder):
    runner = load_runner()
    build = folder / "cocotb"
    record = folder / "qual_checks.jsonl"
    results = folder / "cocotb_results.xml"
    for old in (record, results):
        old.unlink(missing_ok=True)

    # The simulator's Python takes its path from this process
    for path in (ROOT, ROOT / "benches"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    say(f"cocotb bench in Icarus, log in {show(folder / 'cocotb.log')}")
    try:
        runner.build(sources=[QUALIFIER], hdl_toplevel="slato_qual", build_dir=build, always=True,
                     log_file=folder / "cocotb_build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise QualError(f"the cocotb bench did not compile ({error}); see {show(folder / 'cocotb_build.log')}") from None
    try:
        runner.test(test_module="qual_bench", hdl_toplevel="slato_qual", build_dir=build, seed=1,
                    results_xml=str(results), extra_env={"QUAL_RECORD": str(record)},
                    log_file=folder / "cocotb.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise QualError(f"the cocotb bench did not run ({error}); see {show(folder / 'cocotb.log')}") from None

    # Read which tests ran, then each test's own count of checks
    try:
        cases = ElementTree.parse(results).getroot().iter("testcase")
        ran = [case.get("name") for case in cases]
    except (OSError, ElementTree.ParseError):
        raise QualError(f"the cocotb bench left no readable {results.name}; see {show(folder / 'cocotb.log')}") from None
    wanted = defined_tests()
    if not wanted or sorted(ran) != sorted(wanted):
        raise QualError(f"the cocotb bench ran {', '.join(ran) or 'no test'}, not {', '.join(wanted)}")
    try:
        lines = record.read_text(encoding="ascii").splitlines()
        counts = {entry["test"]: entry for entry in map(json.loads, lines)}
    except (OSError, ValueError, KeyError):
        raise QualError(f"the cocotb bench left no readable {record.name}") from None
    missing = [name for name in wanted if name not in counts]
    if missing:
        raise QualError(f"test {', '.join(missing)} stopped before its checks were counted; see {show(folder / 'cocotb.log')}")

    for name in wanted:
        say(f"{name}, {counts[name]['checks']} checks, {counts[name]['fails']} failed")
    return sum(counts[name]["fails"] for name in wanted)


# Run the reset test and read its count of unknown outputs
def run_reset(folder):
    program = folder / "qual_reset.vvp"
    log = folder / "qual_reset.log"
    say(f"reset test in Icarus, log in {show(log)}")
    compile_command = ["iverilog", "-g2012", "-s", "slato_qual_reset", "-o", str(program), str(QUALIFIER), str(RESET_BENCH)]
    for command, name in ((compile_command, "compile"), (["vvp", "-n", str(program)], "run")):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise QualError(f"the reset test did not {name} ({error})") from None
        log.write_text(done.stdout + done.stderr, encoding="utf-8")
        if done.returncode != 0:
            raise QualError(f"the reset test did not {name} (exit code {done.returncode}); see {show(log)}")

    found = re.findall(r"(?m)^unknowns = (\d+)$", done.stdout)
    if len(found) != 1 or "$finish called" not in done.stdout + done.stderr:
        raise QualError(f"the reset test printed no single count of unknowns; see {show(log)}")
    for line in done.stdout.splitlines():
        if line.startswith("reset test: copy"):
            say(line.removeprefix("reset test: "))
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "qual").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        fails = run_cocotb(folder)
        unknowns = run_reset(folder)
    except QualError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"fails = {fails}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
