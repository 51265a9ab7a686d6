import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sar_bench = load("sar_bench")
sar_reset = load("sar_reset")

BENCH_LOG = """judging: thresholds 0.30 LSB or more from a code boundary must end at the ideal code, nearer ones may end one code across it
FAIL at 1175.1 ns, threshold 15.50: final code 13, expected 15 to 15
FAIL at 2075.1 ns, comparator STUCK_LOW: final code 29, expected 31 to 31
searches checked: 173
failures = 2
/work/main/benches/sar_bench.sv:222: $finish called at 149425100 (1ps)
"""

RESET_LOG = """clock edges checked: 110
failures = 0
"""


def write_bench(folder, body):
    path = folder / "stub.sv"
    path.write_text(f"module stub;\n    initial begin\n{body}\n    end\nendmodule\n")
    return path


# parser

def test_parser_reads_the_known_counts():
    assert sar_bench.parse_failures(BENCH_LOG) == 2
    assert sar_bench.parse_failures(RESET_LOG) == 0
    assert sar_bench.parse_failures("  failures = 17  \n") == 17


@pytest.mark.parametrize("text", [
    "",
    "searches checked: 173\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 2.0\n",
    "failures: 2\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
])
def test_parser_fails_on_a_missing_garbled_or_repeated_line(text):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.parse_failures(text)


# scripts

def test_both_benches_pass_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_bench.main("sar_bench", ROOT / "benches" / "sar_bench.sv") == 0
    output = capsys.readouterr().out
    assert "failures = 0" in output.splitlines()
    assert "searches checked: 173" in output
    assert (tmp_path / "sar_bench.log").is_file()

    assert sar_reset.main("sar_reset", ROOT / "benches" / "sar_reset.sv") == 0
    assert "failures = 0" in capsys.readouterr().out.splitlines()


def test_script_fails_on_a_missing_source(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_bench.main("sar_bench", tmp_path / "absent.sv") == 1
    monkeypatch.setattr(sar_bench, "SOURCES", [tmp_path / "rtl" / "sar_cal.sv", ROOT / "verilog" / "bunsub.sv"])
    assert sar_bench.main("sar_bench", ROOT / "benches" / "sar_bench.sv") == 1
    assert sar_reset.main("sar_reset", tmp_path / "absent.sv") == 1
    with pytest.raises(sar_bench.BenchError, match="missing source"):
        sar_bench.simulate("sar_bench", [tmp_path / "absent.sv"], tmp_path)


def test_script_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sar_bench.BenchError, match="iverilog is not on PATH"):
        sar_bench.simulate("sar_bench", sar_bench.SOURCES + [ROOT / "benches" / "sar_bench.sv"], tmp_path)


@pytest.mark.parametrize("body", [
    '$display("clock edges checked: 3"); $finish;',
    '$display("failures = two"); $finish;',
    '#10 $fatal(1, "ran past its limit"); $display("failures = 0");',
    "$display(syntax error",
])
def test_script_fails_without_a_result(tmp_path, monkeypatch, body):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sar_bench, "SOURCES", [])
    assert sar_bench.main("stub", write_bench(tmp_path, body)) == 1


def test_hung_simulation_times_out(tmp_path):
    bench = write_bench(tmp_path, "        forever #1;")
    with pytest.raises(sar_bench.BenchError, match="longer than"):
        sar_bench.simulate("stub", [bench], tmp_path, timeout=2)


# the planted slip

def test_bench_catches_the_bit1_polarity_slip(tmp_path):
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar_cal.sv", tree / "rtl")
    patch = ROOT / "tests" / "faults" / "sar_bit1_polarity.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)

    sources = [tree / "rtl" / "sar_cal.sv", ROOT / "verilog" / "bunsub.sv", ROOT / "benches" / "sar_bench.sv"]
    output = sar_bench.simulate("sar_bench", sources, tmp_path)
    assert sar_bench.parse_failures(output) > 0
    assert "power-up: final code 13, expected 15 to 15" in output
    assert "comparator STUCK_LOW: final code 29, expected 31 to 31" in output
    assert "comparator STUCK_HIGH: final code 2, expected 0 to 0" in output
