import re
from pathlib import Path

import ramp_fine

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_committed_ramp_is_the_generators_output():
    assert (BENCHES / "ramp_fine.sp").read_text() == ramp_fine.ramp_lines()


def test_ramp_rises_to_the_supply_in_10_us_with_a_corner_every_20_ns():
    text = ramp_fine.ramp_lines()
    pairs = re.findall(r"(\d+)n \{vdd(?:\*([0-9.e-]+))?\}", text)
    times = [int(time) for time, _ in pairs]
    assert times[0] == 20 and times[-1] == 12000
    assert all(later - earlier == 20 for earlier, later in zip(times, times[1:]))
    shares = [float(share) if share else 1.0 for _, share in pairs]
    assert shares[times.index(5000)] == 0.5 and shares[times.index(10000)] == 1.0
    assert all(share == 1.0 for time, share in zip(times, shares) if time >= 10000)
    assert text.count("(") == text.count(")")
