import os
import re
import subprocess

import pytest

from mallard.spice import ROOT

SCRIPT = ROOT / "bench" / "cputime.sh"
DECK = """* rc under a sine
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.tran 1p 200n
.control
run
shell sh {script}
.endc
.end
"""


def test_a_deck_notes_its_own_ngspice_cpu(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK.format(script=SCRIPT))
    with open(tmp_path / "rc.log", "w+") as log:
        child = subprocess.Popen(["ngspice", "-b", "rc.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        log.seek(0)
        text = log.read()
    assert os.waitstatus_to_exitcode(status) == 0
    noted = [float(value) for value in re.findall(r"(?m)^note: ngspice CPU ([0-9.]+) s$", text)]
    assert len(noted) == 1
    measured = usage.ru_utime + usage.ru_stime
    assert measured > 0.2
    assert noted[0] == pytest.approx(measured, rel=0.15, abs=0.05)


def test_the_script_fails_outside_ngspice():
    done = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
