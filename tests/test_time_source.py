"""The behavioural time source that drives the references (benches/spice.py)."""
import shutil
import subprocess

import pytest

from benches import spice


def test_source_line_and_its_points():
    line = spice.time_source("srcp", "srcp", [(0.0, 0.0), (1e-9, 2.775), (2e-9, 3.025)])
    assert line.startswith("bsrcp srcp 0 v = pwl(time, ")
    values = [float(x) for x in line.split("pwl(time,")[1].rstrip(")").split(",")]
    assert values == pytest.approx([0.0, 0.0, 1e-9, 2.775, 2e-9, 3.025])


def test_times_that_do_not_rise_fail():
    with pytest.raises(spice.SimulationError):
        spice.time_source("a", "a", [(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)])
    with pytest.raises(spice.SimulationError):
        spice.time_source("a", "a", [(2e-9, 0.0), (1e-9, 1.0)])
    with pytest.raises(spice.SimulationError):
        spice.time_source("a", "a", [(0.0, 0.0)])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ngspice_follows_the_points(tmp_path):
    """A 1 V ramp from 1 to 2 ns, back to 0 V from 3 to 3.1 ns: crosses 0.5 V at 1.5 and 3.05 ns."""
    line = spice.time_source("a", "a", [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.0), (3e-9, 1.0),
                                        (3.1e-9, 0.0)])
    deck = "* time source\n%s\nr1 a 0 1k\n.control\ntran 5p 4n\n" \
           "meas tran up when v(a)=0.5 rise=1\nmeas tran down when v(a)=0.5 fall=1\n.endc\n.end\n" % line
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60).stdout
    read = {}
    for row in out.splitlines():
        parts = row.split("=")
        if len(parts) == 2 and parts[0].strip() in ("up", "down"):
            read[parts[0].strip()] = float(parts[1].split()[0])
    assert read["up"] == pytest.approx(1.5e-9, abs=5e-12)
    assert read["down"] == pytest.approx(3.05e-9, abs=5e-12)
