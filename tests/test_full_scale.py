#------------------------------------------------------------------------------
# test_full_scale.py
# Stimulus and windows of the full-scale bench
#------------------------------------------------------------------------------
import pytest

import full_scale
from measure import MeasureError


def test_two_microsecond_windows_known_times():
    bench, turn = full_scale.stimulus(4.8e-6, 2e-6)
    assert turn == pytest.approx(2.2e-6)
    assert bench.tstop == pytest.approx(4.45e-6)
    assert bench.latches == pytest.approx([0.1e-6, 2.1e-6, 2.35e-6, 4.35e-6])
    assert bench.current == [(0.0, 4.8e-6), (turn, -4.8e-6)]


def test_window_pairs_one_polarity_each():
    bench, turn = full_scale.stimulus(4.8e-6, 0.6e-6)
    readings = [{"time": t, "count": index, "va": 0.9} for index, t in enumerate(bench.latches)]
    positive, negative = full_scale.window_pairs(readings, turn, bench.tstop)
    assert (positive[0]["time"], positive[1]["time"]) == (bench.latches[0], bench.latches[1])
    assert (negative[0]["time"], negative[1]["time"]) == (bench.latches[2], bench.latches[3])
    with pytest.raises(MeasureError):
        full_scale.window_pairs(readings[:3], turn, bench.tstop)
