import re
import subprocess
import sys

from quiet_canary.rules import PROJECT

BURN = [sys.executable, "-c", "import time, sys\nstart = time.process_time()\n"
        "while time.process_time() - start < 4.5: pass\nsys.exit(3)"]
LINE = re.compile(r"stage demo: (\d+\.\d) min, (\d+\.\d) CPU min \(exit (\d+)\)")


def shell(script):
    functions = "\n".join(re.findall(r"(?ms)^# user plus system.*?^}\n|^stage\(\) \{.*?^}\n",
                                     (PROJECT / ".ci" / "run").read_text()))
    return subprocess.run(["bash", "-c", functions + script], capture_output=True, text=True)


def test_stage_script_counts_the_cpu_of_its_children():
    done = subprocess.run(["bash", str(PROJECT / ".ci" / "stage"), "demo", *BURN], capture_output=True, text=True)
    assert done.returncode == 3
    wall, cpu, status = LINE.search(done.stdout).groups()
    # 4.5 s of CPU in a child is 0.075 minutes
    assert (cpu, status) == ("0.1", "3")


def test_stage_of_the_run_counts_the_cpu_of_its_children():
    done = shell("stage demo " + " ".join(f"'{word}'" for word in BURN) + "\necho status $?\n")
    wall, cpu, status = LINE.search(done.stdout).groups()
    assert (cpu, status) == ("0.1", "3")
    assert "status 3" in done.stdout


def test_stage_of_the_run_without_a_cpu_to_read_fails():
    done = shell("times() { echo garbled; }\nstage demo true\necho status $?\n")
    assert "gave no CPU to read" in done.stdout
    assert "status 1" in done.stdout
    assert not LINE.search(done.stdout)
