import math

import numpy as np
import pytest

from model import response


def first_order(gain):
    """Proportional loop with no latency or lag, whose per_lsb x kp is gain."""
    return response.Loop(kp=1.0, ki_ratio=0.0, latency=0, fine_tau=0.0, ndiv=16, f_out=4e9,
                         tdc_step=1e-12, dco_gain=gain * 4e9 ** 2 * 1e-12 / 16)


def test_first_order_bandwidth_has_its_closed_form():
    gain = 0.05
    loop = first_order(gain)
    a = 1 - gain
    theta = math.acos((1 + a * a - gain * gain * 10 ** 0.3) / (2 * a))
    assert response.bandwidth(loop) == pytest.approx(theta / (2 * math.pi) * 250e6, rel=2e-3)
    assert response.peaking_db(loop) == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_follows_gain_not_its_double():
    low, high = response.bandwidth(first_order(0.02)), response.bandwidth(first_order(0.04))
    assert 1.9 < high / low < 2.1


def test_integral_path_and_latency_add_peaking():
    loop = response.Loop()
    bare = response.peaking_db(response.Loop(ki_ratio=0.0, latency=0, fine_tau=0.0))
    assert response.peaking_db(loop) > bare
    assert response.peaking_db(response.Loop(latency=4)) > response.peaking_db(loop)


def test_error_and_jitter_transfers_add_to_one():
    loop = response.Loop()
    f = np.array([1e5, 3e6, 2e7])
    assert np.allclose(response.error_transfer(loop, f) + response.jitter_transfer(loop, f), 1.0)
    assert abs(response.error_transfer(loop, 1e4)) < 1e-3


def test_lag_keeps_the_whole_step():
    loop = response.Loop()
    assert abs(response.lag(loop, np.array([1.0 + 0j]))[0] - 1.0) < 1e-12
