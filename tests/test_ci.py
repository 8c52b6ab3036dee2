import subprocess
import sys

import pytest


def shell(root, script):
    """Run a bash script with the stage helpers of .ci/run loaded; return its output lines."""
    result = subprocess.run(["bash", "-c", "set -euo pipefail\n. .ci/stages.sh\n" + script], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_times_output_is_summed(root):
    lines = shell(root, "printf '0m0.012s 0m0.004s\\n1m2.500s 0m3,250s\\n' | cpu_of_times")
    assert lines == ["65.766"]


def test_stage_line_gives_wall_cpu_and_share(root):
    lines = shell(root, 'stage_line "unit tests" 4 100.25 10.5 150.25 170.5\n'
                        'stage_line install 8 7.0 1.0 7.0 1.0\n'
                        'total_line 8 100.25 1553.5 6094.2')
    assert lines == ["ci: unit tests                   50 s wall     160 CPU s   80% of 4 cores",
                     "ci: install                       0 s wall       0 CPU s    0% of 8 cores",
                     "ci: total 1453 s wall, 6094 CPU s on 8 cores"]


def test_clock_counts_a_grandchild(root, tmp_path):
    # the grandchild writes its own CPU seconds, which the clock of the shell two levels up must see
    burn = ("import resource\ntotal = 0\nfor number in range(10_000_000):\n    total += number\n"
            "used = resource.getrusage(resource.RUSAGE_SELF)\n"
            f"open('{tmp_path / 'self'}', 'w').write(str(used.ru_utime + used.ru_stime))\n")
    (tmp_path / "burn.py").write_text(burn)
    lines = shell(root, f'stage_times={tmp_path / "times"}\nclock\nbefore=$clock_cpu\n'
                        f'bash -c "{sys.executable} {tmp_path / "burn.py"}"\nclock\necho "$before $clock_cpu"')
    before, after = map(float, lines[0].split())
    own = float((tmp_path / "self").read_text())
    assert own > 0.2
    assert after - before == pytest.approx(own, abs=0.1)
