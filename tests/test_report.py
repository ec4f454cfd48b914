"""Figures as signoff reads them (benches/spice.py report)."""
import io

from benches import spice


def test_report_adds_the_wall_time_once():
    out = io.StringIO()
    spice.report({"count_err": 0}, out)
    lines = out.getvalue().splitlines()
    assert lines[0] == "count_err = 0"
    assert lines[1].startswith("wall_minutes = ")
    assert 0.0 <= float(lines[1].split("=")[1]) < 60.0


def test_report_keeps_a_bench_s_own_wall_time():
    out = io.StringIO()
    spice.report({"wall_minutes": 12.5}, out)
    assert out.getvalue() == "wall_minutes = 12.5\n"
