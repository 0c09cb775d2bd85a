# -----------------------------------------------------------------------------
# icarus.py   compile and run a logic testbench in Icarus
# -----------------------------------------------------------------------------
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class IcarusError(Exception):
    pass


def simulate(top, testbench, build_name):
    """Compile rtl/*.sv with the testbench files under top and run it. The
    build goes to $SIGNOFF_DIR when signoff runs the bench, and to
    build/BUILD_NAME otherwise. Returns the simulation log."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise IcarusError("iverilog not found")
    vvp = Path(iverilog).resolve().parent / "vvp"
    if not vvp.is_file():
        raise IcarusError(f"vvp not found beside {iverilog}")

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise IcarusError("no sources in rtl/")
    for path in testbench:
        if not path.is_file():
            raise IcarusError(f"missing {path}")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / build_name)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    if image.exists():
        image.unlink()

    # compile
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(image)]
    command += [str(path) for path in list(testbench) + sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise IcarusError(f"compile failed (exit {result.returncode})")

    # simulate
    result = subprocess.run([str(vvp), "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"{build_name}.log").write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log)
        raise IcarusError(f"simulation failed (exit {result.returncode})")
    return log


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
