#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "igla_cosim.sv")


class BenchError(RuntimeError):
    pass


# RESET TEST
# tb_reset checks every output of igla_ctrl for x or z a few cycles after reset and
# prints the count on one line.
def reset_unknowns(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = folder / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image),
                            str(ROOT / "tests" / "rtl" / "tb_reset.sv"), *map(str, RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:500]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=300)
    log = run.stdout + run.stderr
    (folder / "tb_reset.log").write_text(log)
    found = re.findall(r"^reset_unknowns = (\d+)$", log, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not finish (exit {run.returncode})")
    for line in log.splitlines():
        if line.startswith("unknown output"):
            print(line, file=sys.stderr)
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"reset_unknowns = {reset_unknowns(folder)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
