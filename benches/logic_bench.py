import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "sfs_ctrl"
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
SUMMARY = ("checks", "failures", "cal_fail_caught", "cases", "misses")
FINISHED = "logic_tb finished"


class BenchError(Exception):
    pass


# SOURCES
def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def rtl_sources(rtl_dir, top=TOP):
    """The files under rtl_dir that define top and every module below it."""
    defined = {}
    for path in sorted(Path(rtl_dir).glob("sfs_*.sv")):
        for name in re.findall(r"^\s*module\s+(\w+)", strip_comments(path.read_text()), re.M):
            defined[name] = path
    if top not in defined:
        raise BenchError(f"no module {top} in {rtl_dir}")
    needed, queue = set(), [top]
    while queue:
        name = queue.pop()
        if name in needed:
            continue
        needed.add(name)
        text = strip_comments(defined[name].read_text())
        for other in defined:
            if other != name and re.search(rf"^\s*{other}\s*(#\s*\(|\w+\s*\()", text, re.M):
                queue.append(other)
    return sorted({defined[name] for name in needed})


def model_sources(model_dir):
    models = sorted(Path(model_dir).glob("sfs_*_model.sv"))
    if not models:
        raise BenchError(f"no block models in {model_dir}")
    return models


# TOOLS
def run_tool(command, log_path, cwd):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}") from error
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{' '.join(str(part) for part in command[:2])} failed ({result.returncode}), "
                         f"see {log_path}:\n{tail}")
    return text


def simulate(folder, name, sources, top=None):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    if top:
        command += ["-s", top]
    run_tool(command + [str(path) for path in sources], folder / f"{name}.compile.log", folder)
    return run_tool(["vvp", "-n", str(image)], folder / f"{name}.log", folder)


# SUMMARIES
def parse_summary(text):
    """Figures and case results of the logic bench's log."""
    if FINISHED not in text:
        raise BenchError("the logic bench did not reach its summary")
    figures = {}
    for name in SUMMARY:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise BenchError(f"summary line {name} missing, repeated or garbled")
        figures[name] = int(found[0])
    cases = re.findall(r"^case (\S+) (pass|miss)\s*$", text, re.M)
    if len(cases) != figures["cases"]:
        raise BenchError(f"{len(cases)} case lines against cases = {figures['cases']}")
    missed = [name for name, result in cases if result == "miss"]
    if len(missed) != figures["misses"]:
        raise BenchError(f"{len(missed)} missed cases against misses = {figures['misses']}")
    failed = len(re.findall(r"^FAIL ", text, re.M))
    if failed != figures["failures"]:
        raise BenchError(f"{failed} FAIL lines against failures = {figures['failures']}")
    if figures["checks"] == 0 or figures["cases"] == 0:
        raise BenchError("the logic bench made no checks")
    if figures["failures"] > figures["checks"] or (figures["failures"] == 0) != (not missed):
        raise BenchError("failures and missed cases disagree")
    return figures, cases


def parse_reset(text):
    found = re.findall(r"^reset_unknown = (\S+)\s*$", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise BenchError("reset_unknown missing, repeated or garbled in the reset test's log")
    return int(found[0])


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True)
    except FileNotFoundError:
        return "an unknown revision"
    return result.stdout.strip() if result.returncode == 0 else "an unknown revision"


# RUN
def main(argv=None):
    parser = argparse.ArgumentParser(description="sfs_ctrl closed around the block models, and its reset test, in Icarus")
    parser.add_argument("--dir", help="working folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no working folder: set SIGNOFF_DIR or pass --dir")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl = rtl_sources(ROOT / "rtl")
    if not RESET_BENCH.exists():
        raise BenchError(f"{RESET_BENCH.relative_to(ROOT)} is missing")
    figures, cases = parse_summary(simulate(folder, "logic_tb", rtl + model_sources(ROOT / "model") + [BENCH],
                                            "logic_tb"))
    reset_unknown = parse_reset(simulate(folder, "logic_reset_tb", rtl + [RESET_BENCH]))

    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")
    print(f"cal_fail_caught = {figures['cal_fail_caught']}")
    print(f"reset_unknown = {reset_unknown}")
    for name, result in cases:
        print(f"# case {name} {result}")
    print(f"# model run: sfs_ctrl at {revision()} closed around the block models in Icarus, "
          f"logs in {folder}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
