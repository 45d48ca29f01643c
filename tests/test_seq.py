"""The sequencer leaves an illegal state within one clock cycle (Icarus, RTL)."""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
BENCH = os.path.join(HERE, "cases", "seq_illegal_tb.sv")


def run_bench(rtl, folder):
    """Compiles the bench with the given seq.sv and returns its failure count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = os.path.join(folder, "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, BENCH, rtl], check=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    found = re.findall(r"^failures = (\d+)$", result.stdout, flags=re.M)
    assert len(found) == 1, "the bench printed no failure count"
    return int(found[0])


def test_illegal_states_are_left_within_one_cycle(tmp_path):
    print("seq test: four illegal states forced, each left within one edge, READY again after")
    assert run_bench(os.path.join(ROOT, "rtl", "seq.sv"), str(tmp_path)) == 0


def test_bench_catches_a_sequencer_without_recovery(tmp_path):
    print("seq test: the same bench on a copy with the recovery branch disabled must fail")
    with open(os.path.join(ROOT, "rtl", "seq.sv")) as source:
        text = source.read()
    with open(os.path.join(HERE, "cases", "seq_no_recovery.patch")) as patch:
        lines = [line for line in patch.read().splitlines() if line[:1] in "+-" and line[:3] not in ("---", "+++")]
    old = "\n".join(line[1:] for line in lines if line.startswith("-"))
    new = "\n".join(line[1:] for line in lines if line.startswith("+"))
    assert old in text, "the planted change no longer applies to rtl/seq.sv"
    copy = tmp_path / "seq.sv"
    copy.write_text(text.replace(old, new))
    assert run_bench(str(copy), str(tmp_path)) > 0
