import math
import re

import numpy as np
import pytest

from model import response
from sim import spice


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


def test_settle_of_a_proportional_loop_has_its_closed_form():
    gain = 0.2
    errors = response.settle(first_order(gain), 12, 10.0, 0.0)
    assert errors == pytest.approx(10.0 * (1 - gain) ** np.arange(12))
    # a constant offset leaves drift / gain, with its sign
    assert response.settle(first_order(gain), 200, 0.0, -0.5)[-1] == pytest.approx(-0.5 / gain)


def test_settle_agrees_with_the_error_transfer():
    from bench import blocks

    loop = response.Loop()
    errors = response.settle(loop, 120, 60e-12 / loop.tdc_step, 0.0) * loop.tdc_step
    assert errors == pytest.approx(blocks.predicted_step(loop, 120, 60e-12), abs=1e-15)


def test_settle_clips_what_the_filter_sees_and_runs_the_gear_first():
    loop = first_order(0.1)
    clipped = response.settle(loop, 3, 50.0, 0.0, tdc_range=20)
    assert clipped[1] == pytest.approx(50.0 - 0.1 * 20)
    geared = response.settle(loop, 6, 10.0, 0.0, gear=(3.0, 0.0, 2))
    assert geared[:3] == pytest.approx([10.0, 7.0, 4.9])
    assert geared[3] == pytest.approx(4.9 * 0.9)


def test_lock_cycles_in_both_orders():
    assert response.lock_cycles([30, 10, 25, 5, 1], 20) == 3
    assert response.lock_cycles([1, 5, 25, 10, 30], 20) == 5
    assert response.lock_cycles([1, -5, 2], 20) == 0


def test_preset_offset_moves_the_phase_the_right_way():
    loop = response.Loop(ki_ratio=0.0)
    fast = response.preset_errors(loop, None, 0.0, 1e-3, cycles=400)
    assert fast[-1] == pytest.approx(-1e-3 * 4e-9 / loop.gain, rel=1e-3)


def test_the_chosen_gear_locks_where_the_tracking_gains_alone_do_not():
    loop = response.Loop(dco_gain=0.8e6, tdc_step=5.3e-12, kp=0.75)
    alone, geared = response.preset_worst(loop, None), response.preset_worst(loop, response.CHOSEN)
    assert alone[0] > 200e-9 and geared[0] < 100e-9
    assert geared[1] < alone[1]


BLOCKS_LOG = ("loop model (model/response.py) fed by the transistor runs: DCO gain at each N's codes, TDC step 5.32 ps, "
              "fine lag 0.064 ns, Kp 7x2^0/16 chosen for N = 16, norm from lovat_cal's gain step\n"
              "model from preset codes at N = 16 (band 0, tap 46, fine word 62, Kp 7x2^0/16), track start\n")


def test_blocks_kp_reads_the_log():
    assert response.blocks_kp(BLOCKS_LOG) == (7, 0)
    assert response.blocks_kp(BLOCKS_LOG.replace("7x2^0", "5x2^1")) == (5, 1)


@pytest.mark.parametrize("text", ["", "Kp chosen for N = 16", BLOCKS_LOG.replace("7x2^0/16)", "5x2^0/16)"),
                                  BLOCKS_LOG.replace("7x2^0", "9x2^0")])
def test_blocks_kp_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        response.blocks_kp(text)


def test_gear_spread_scales_both_gains_the_right_way():
    loop = response.Loop(kp=0.75)
    rows = response.gear_spread(loop, (1, 1))
    assert [row[0] for row in rows] == [0.9, 1.0, 1.1]
    assert rows[1][1] == pytest.approx(response.bandwidth(loop))
    assert rows[1][2] == pytest.approx(response.peaking_db(loop))
    assert rows[0][1] < rows[1][1] < rows[2][1]
    # Kp x 2 with Ki x 4 keeps Ki = Kp/32, so it peaks more than Kp x 2 with Ki x 2 and less than Ki x 8
    double = response.gear_spread(loop, (2, 2), spreads=(1.0,))[0]
    chosen = response.gear_spread(loop, (2, 4), spreads=(1.0,))[0]
    steep = response.gear_spread(loop, (2, 8), spreads=(1.0,))[0]
    assert double[2] < chosen[2] < steep[2]
    assert chosen[1] == pytest.approx(response.bandwidth(response.Loop(kp=1.5, ki_ratio=1 / 32)))


def test_normalised_loop_lands_on_the_gain_target():
    from model import params

    table = params.read("tests/cases/blocks_tt.params")
    low = response.normalised_loop(table, (3, 0))
    high = response.normalised_loop(table, (7, 1))
    # the norm takes loop gains of 0.050 and 0.234 a cycle to about 28/256
    assert low.gain == pytest.approx(28 / 256, rel=0.1) and high.gain == pytest.approx(28 / 256, rel=0.1)
    # a gain of 0.467 would need a norm below its range, and the gain step would keep the preset
    with pytest.raises(ValueError):
        response.normalised_loop(table, (7, 2))


def test_handover_table_fails_on_a_missing_log(tmp_path):
    (tmp_path / "lovat.params").write_text(open("tests/cases/blocks_tt.params").read())
    with pytest.raises(ValueError):
        response.handover_table([tmp_path])


def test_preload_peak_scales_with_the_offset_and_the_gear_helps():
    loop = response.Loop(kp=0.75)
    alone = response.preload_peak(loop, None)
    assert response.preload_peak(loop, (1, 1)) == pytest.approx(alone)
    # well inside the TDC's range the loop is linear, so half the offset gives half the error
    assert response.preload_peak(loop, None, offset=1) == pytest.approx(response.preload_peak(loop, None, offset=2) / 2)
    assert response.preload_peak(loop, (2, 4)) < 0.7 * alone
    # a preload that leaves the word low runs the phase the other way, with the same size
    assert response.preload_peak(loop, None, offset=-6) == pytest.approx(alone)


def test_logic_norm_brings_the_gain_to_its_target():
    # at unit norm a gain of 0.055 ramps 32 LSBs in 145 cycles, and 145 x 224 / 256 = 126
    norm, measured = response.logic_norm(0.055)
    assert measured and norm == 126
    assert 0.9 * 28 / 256 < 0.055 * norm / 64 < 1.1 * 28 / 256
    assert response.logic_norm(0.22)[0] == pytest.approx(norm / 4, abs=1)
    # out of range the step sets the nearer bound and fails, and a ramp past 1,023 cycles leaves the preset
    assert response.logic_norm(0.9) == (24, False)
    assert response.logic_norm(0.03) == (192, False)
    assert response.logic_norm(0.0075) == (64, False)
    with pytest.raises(spice.SimError):
        response.logic_norm(-0.1)


def test_gain_step_reads_the_norm_before_its_range_check():
    # 0.314 a cycle ramps 32 LSBs in 25 cycles, 25 x 224 / 256 = 21, below NORM_MIN
    assert response.gain_step(0.314) == (21, 25)
    assert response.gain_step(0.055) == (126, 145)
    assert response.norm_margin(48) == pytest.approx(2.0) and response.norm_margin(96) == pytest.approx(2.0)
    assert response.norm_margin(21) == pytest.approx(21 / 24) and response.norm_margin(240) == pytest.approx(0.8)
    assert response.norm_margin(0) == 0.0
    with pytest.raises(spice.SimError):
        response.gain_step(0.0)


def test_loop_at_normalises_each_n_to_the_same_gain():
    gains = [response.loop_at(n, 0.8e6 * (1 + (16 - n) * 0.1), n * 250e6, 5.3e-12, 0.84e-9, 3, 2)[0].gain for n in (12, 16)]
    assert gains[0] == pytest.approx(gains[1], rel=0.1)
    assert gains[0] == pytest.approx(28 / 256, rel=0.1)


def test_norm_constants_follow_lovat_cal():
    source = spice.ROOT / "rtl" / "lovat_cal.sv"
    if not source.exists():
        pytest.skip("rtl/lovat_cal.sv is not in this tree")
    text = source.read_text()
    for name, value in (("GAIN_TARGET", response.GAIN_TARGET), ("DRIVE", response.DRIVE), ("SPAN", response.SPAN),
                        ("NORM_MIN", response.NORM_MIN), ("NORM_MAX", response.NORM_MAX)):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        assert match and int(match.group(1)) == value, name
