import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl_loop  # noqa: E402

TESTBENCH = rtl_loop.BENCH / "reset_tb.sv"
MIN_SAMPLES = 20000


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_reset_"))
    workdir = workdir / "logic_reset"
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_tb.vvp"
    sources = [str(path) for path in rtl_loop.rtl_sources()] + [str(TESTBENCH)]
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)

    samples = re.search(r"^samples = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    bits = re.search(r"^unknown_bits = ([01]+)$", run.stdout, re.M)
    if not (samples and unknown and bits):
        print("the reset test printed no result", file=sys.stderr)
        return 1
    if int(samples.group(1)) < MIN_SAMPLES:
        print(f"only {samples.group(1)} samples were taken", file=sys.stderr)
        return 1
    print(f"# samples {samples.group(1)}, unknown bit map {bits.group(1)}")
    print(f"unknown_outputs = {int(unknown.group(1))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
