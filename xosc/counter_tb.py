"""Screen counter testbench in Icarus"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "xosc_counter.sv", ROOT / "benches" / "counter_tb.sv"]
FIGURES = ("failures", "reset_unknown")
RUN_LIMIT = 600


class BenchError(Exception):
    pass


def read_figures(text):
    """failures and reset_unknown from the bench's log, each printed exactly once."""
    figures = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(lines)}")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"unreadable line: {lines[0].strip()!r}")
        figures[name] = int(match.group(1))
    return figures


def run_bench(folder):
    """Compile and run the testbench in folder and return its figures."""
    image = folder / "counter_tb.vvp"
    compile_log = folder / "iverilog.log"
    run_log = folder / "vvp.log"

    # Compile
    print(f"counter_tb: iverilog -g2012 in {folder}", flush=True)
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed with exit code {result.returncode}")

    # Run the cases
    print("counter_tb: vvp", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                cwd=folder, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {RUN_LIMIT} s") from None
    run_log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.split("=")[0].strip() not in FIGURES and "$finish" not in line:
            print(f"counter_tb: {line.strip()}", flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"vvp failed with exit code {result.returncode}")
    if "$finish called" not in result.stdout + result.stderr:
        raise BenchError("the bench ended without $finish")
    return read_figures(result.stdout)


def main():
    try:
        if "SIGNOFF_DIR" in os.environ:
            figures = run_bench(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="counter_tb_") as folder:
                figures = run_bench(Path(folder))
    except (BenchError, OSError) as error:
        print(f"counter_tb: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
