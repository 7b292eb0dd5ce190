import math
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import typ_plot  # noqa: E402


def write_log(path, gain=1.0, shift_ns=0.0, cells=32):
    """A typ log whose read-out samples are `gain` times the input, `shift_ns` late."""
    lines = []
    for name, start in (("pulse", 2350.0), ("sine", 7080.0)):
        def source(t):
            x = (t - start) / 3.0
            if name == "pulse":
                return 0.2 * max(x, 0) * math.exp(1 - max(x, 0))
            return 0.25 * math.sin(2 * math.pi * 0.0625 * (t - start))
        for k in range(-4, 4 * cells + 6):
            t = start + k * 0.25
            lines.append("%s_input %.4f %.6f" % (name, t, source(t)))
        for k in range(cells):
            lines.append("%s_sample = %.6f" % (name, gain * 2 * source(start + k + shift_ns)))
    for start in (2350.0, 7080.0):
        lines.append("window_start_ns = %.4f" % start)
        lines.append("window_step_ps = 1000")
    path.write_text("\n".join(lines) + "\n")


def run(log, png):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "typ_plot.py"), str(log), "-o", str(png)],
                          capture_output=True, text=True)


def errors(stdout):
    return {line.split()[0]: float(line.split()[-1]) for line in stdout.splitlines() if "_error_max_mv" in line}


def test_exact_captures_have_no_error(tmp_path):
    write_log(tmp_path / "run.log")
    result = run(tmp_path / "run.log", tmp_path / "typ.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "typ.png").stat().st_size > 1000
    # the input is interpolated linearly between 0.25 ns points
    assert all(value < 3 for value in errors(result.stdout).values())


def test_half_gain_shows(tmp_path):
    write_log(tmp_path / "run.log", gain=0.5)
    found = errors(run(tmp_path / "run.log", tmp_path / "typ.png").stdout)
    assert 240 < found["sine_error_max_mv"] < 260


def test_late_samples_show(tmp_path):
    write_log(tmp_path / "run.log", shift_ns=0.5)
    found = errors(run(tmp_path / "run.log", tmp_path / "typ.png").stdout)
    # 0.5 ns of a 0.5 V, 62.5 MHz sine is up to 98 mV
    assert 90 < found["sine_error_max_mv"] < 100


def test_missing_sample_fails(tmp_path):
    write_log(tmp_path / "run.log", cells=31)
    result = run(tmp_path / "run.log", tmp_path / "typ.png")
    assert result.returncode != 0 and "pulse_sample" in result.stderr
