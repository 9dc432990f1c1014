"""cpu_seconds counts a finished child's CPU time and the process's own."""
import subprocess
import sys
import time

from nattap.cpu import cpu_seconds

BURN = "import time\nt=time.process_time()\nwhile time.process_time()-t<0.4: pass\n"


def test_a_child_is_counted():
    c0 = cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN], check=True)
    used = cpu_seconds() - c0
    # the child burnt 0.4 s (plus its start-up); a factor of 2 either way would fail
    assert 0.35 <= used <= 0.8, used


def test_own_time_is_counted():
    c0 = cpu_seconds()
    t = time.process_time()
    while time.process_time() - t < 0.3:
        pass
    used = cpu_seconds() - c0
    assert 0.28 <= used <= 0.6, used
