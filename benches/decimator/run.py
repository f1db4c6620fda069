import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "decimator.sv"
TIMESCALE = "+timescale+1ns/1fs\n"      # the RTL has no `timescale of its own
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def execute(command, folder, log, env=None):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / log).read_text()
    if result.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return text


def figure(text, name, log):
    found = [int(value) for key, value in FIGURE.findall(text) if key == name]
    if len(found) != 1:
        raise BenchError(f"{log}: expected one line '{name} = N', found {len(found)}")
    return found[0]


def cocotb_environment(folder):
    try:
        import find_libpython
        from cocotb_tools import config
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable} ({error})") from None
    libpython = find_libpython.find_libpython()
    if not libpython:
        raise BenchError("libpython was not found, and cocotb needs it to embed Python in vvp")

    # No pytest assertion rewriting: its configuration would read the project's pyproject.toml
    # and put the root of whichever tree holds the run folder ahead of PYTHONPATH.
    env = dict(os.environ)
    env.update(
        LIBPYTHON_LOC=libpython,
        PYGPI_PYTHON_BIN=sys.executable,
        PYTHONPATH=os.pathsep.join([str(HERE), str(ROOT)]),
        COCOTB_TOPLEVEL="decimator",
        COCOTB_TEST_MODULES="bench",
        TOPLEVEL_LANG="verilog",
        COCOTB_RESULTS_FILE=str(folder / "results.xml"),
        COCOTB_ANSI_OUTPUT="0",
        COCOTB_RANDOM_SEED="1",
        COCOTB_REWRITE_ASSERTION_FILES="",
    )
    vpi = ["-M", str(config.libs_dir), "-m", config.lib_name("vpi", "icarus")]
    return env, vpi


def check_results(path):
    if not path.exists():
        raise BenchError(f"cocotb wrote no results file ({path})")
    cases = ElementTree.parse(path).getroot().findall(".//testcase")
    if not cases:
        raise BenchError(f"{path} lists no test")
    for case in cases:
        if case.find("failure") is not None or case.find("error") is not None:
            raise BenchError(f"cocotb test {case.get('name')} failed, see {path.parent / 'bench.log'}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    (folder / "cmds.f").write_text(TIMESCALE)

    # WORDS AGAINST THE MODEL
    env, vpi = cocotb_environment(folder)
    (folder / "results.xml").unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-f", "cmds.f", "-s", "decimator", "-o", "bench.vvp", str(RTL)],
            folder, "bench_build.log")
    text = execute(["vvp", *vpi, "bench.vvp"], folder, "bench.log", env)
    check_results(folder / "results.xml")
    failures = figure(text, "failures", "bench.log")
    words = figure(text, "words_checked", "bench.log")

    # RESET
    execute(["iverilog", "-g2012", "-f", "cmds.f", "-s", "reset_test", "-o", "reset.vvp",
             str(HERE / "reset_test.sv"), str(RTL)], folder, "reset_build.log")
    text = execute(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    unknown = figure(text, "reset_unknown_bits", "reset.log")

    print(f"failures = {failures}")
    print(f"words_checked = {words}")
    print(f"reset_unknown_bits = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"decimator benches took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"decimator bench: {error}", file=sys.stderr)
        sys.exit(1)
