"""The sequencer's RTL benches in Icarus: the self-checking testbench and the reset test.

Run as `python3 -m onsetquad.rtl` in the project root. It prints failures (the testbench's failed
checks plus the reset test's unknown outputs) and checks (both benches' checks), each as
`name = value`, and exits non-zero when a tool is missing, fails, or leaves a summary unread."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
# bench file, the prefix of its summary lines, and their names
BENCHES = {
    "sequencer_tb": ("sequencer_tb", ("checks", "failures")),
    "sequencer_reset_tb": ("sequencer_reset", ("checks", "unknowns")),
}


class BenchError(Exception):
    pass


def parse_summary(text, bench, names):
    """The figures that a bench prints at its end as `BENCH NAME = COUNT`, each exactly once."""
    found = {}
    for name in names:
        pattern = re.compile(rf"^{re.escape(bench)} {re.escape(name)} = (\S+)\s*$", re.MULTILINE)
        values = pattern.findall(text)
        if len(values) != 1:
            raise BenchError(f"{bench}: expected one line '{bench} {name} = N', found {len(values)}")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{bench}: {name} is not a count: {values[0]!r}")
        found[name] = int(values[0])
    return found


def combine(bench, reset):
    """The two figures of the rows from the summaries of both benches."""
    if bench["checks"] == 0 or reset["checks"] == 0:
        raise BenchError("a bench made no checks")
    return {
        "failures": bench["failures"] + reset["unknowns"],
        "checks": bench["checks"] + reset["checks"],
        "bench_failures": bench["failures"],
        "bench_checks": bench["checks"],
        "reset_unknowns": reset["unknowns"],
        "reset_checks": reset["checks"],
    }


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, log in {log}")
    return result.stdout


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(ROOT / "benches" / f"{bench}.sv"), str(RTL)],
        folder / f"{bench}_compile.log")
    text = run([tool("vvp"), "-n", str(image)], folder / f"{bench}.log")
    prefix, names = BENCHES[bench]
    return parse_summary(text, prefix, names)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl_bench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = combine(simulate("sequencer_tb", folder), simulate("sequencer_reset_tb", folder))
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
