# ===========================================================================
# test_replay.py: logic-line events for the encoder replay
# ===========================================================================
import numpy as np
import pytest

from arnad.converter import LOGIC_LINES, line_events, read_line_record
from arnad.spice import BenchError


def flat_waves(time, level=0.0):
    return {"time": time, **{f"v({line})": np.full(time.size, level) for line in LOGIC_LINES}}


def test_every_line_starts_with_its_level():
    waves = flat_waves(np.array([0.0, 1e-9]))
    waves["v(pd)"][:] = 1.2
    events = line_events(waves)
    assert len(events) == len(LOGIC_LINES)
    assert (0.0, LOGIC_LINES.index("pd"), 1) in events
    assert (0.0, LOGIC_LINES.index("clk"), 0) in events


def test_crossing_is_interpolated_at_the_threshold():
    time = np.array([0.0, 10e-9, 20e-9])
    waves = flat_waves(time)
    waves["v(t1_3)"] = np.array([0.0, 0.0, 1.1])
    crossings = [event for event in line_events(waves) if event[0] > 0]
    assert len(crossings) == 1
    time_ns, index, level = crossings[0]
    assert time_ns == pytest.approx(15.0)
    assert (LOGIC_LINES[index], level) == ("t1_3", 1)


def test_events_are_in_time_order():
    time = np.linspace(0, 100e-9, 101)
    waves = flat_waves(time)
    waves["v(clk)"] = 0.6 + 0.6 * np.sin(2 * np.pi * time / 40e-9)
    waves["v(t3_15)"] = np.where(time > 33e-9, 1.2, 0.0)
    times = [event[0] for event in line_events(waves)]
    assert times == sorted(times)


def test_a_missing_line_fails(tmp_path):
    record = tmp_path / "lines.txt"
    names = ["time"] + [f"v({line})" for line in LOGIC_LINES[:-1]]
    record.write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n"
                      + " ".join(["1e-9"] * len(names)) + "\n")
    with pytest.raises(BenchError, match="t3_15"):
        read_line_record(record)
