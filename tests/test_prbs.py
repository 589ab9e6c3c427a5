"""PRBS7 generator of the bench transmitter against bits worked out by hand."""
import pytest

from benches.tx import prbs7, pwl_points

# x^7 + x^6 + 1, a[n] = a[n-7] xor a[n-6], register all ones (a[-7..-1] = 1):
# a0..a5 = 1^1 = 0; a6 = a0^a[-1] = 1; a7..a11 = 0; a12 = a6^a5 = 1;
# a13 = a7^a6 = 1; a14..a17 = 0; a18 = a12^a11 = 1; a19 = a13^a12 = 0;
# a20 = a14^a13 = 1; a21..a23 = 0; a24..a27 = 1.
HAND = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1]


def test_first_bits_from_all_ones():
    assert prbs7(len(HAND), 0x7F) == HAND


def test_period_127_and_balance():
    bits = prbs7(3 * 127, 0x7F)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64          # an m-sequence has 2^(n-1) ones
    for p in (1, 7, 63, 126):             # no shorter period
        assert bits[:127] != bits[p:p + 127]


def test_other_seed_is_a_shift():
    ref = prbs7(254, 0x7F)
    other = prbs7(127, 0x01)
    assert any(ref[k:k + 127] == other for k in range(127))
    assert other != ref[:127]


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_bad_length_raises():
    with pytest.raises(ValueError):
        prbs7(0, 0x7F)


def test_pwl_edges_centred_on_boundaries():
    pts = pwl_points([0, 1, 1, 0], t0_s=1e-9, ui_s=125e-12, edge_s=30e-12, lo=-1.0, hi=1.0)
    # rising edge at 1.125 ns, falling at 1.375 ns, each 30 ps wide
    assert pts[1] == pytest.approx((1.11e-9, -1.0))
    assert pts[2] == pytest.approx((1.14e-9, 1.0))
    assert pts[3] == pytest.approx((1.36e-9, 1.0))
    assert pts[4] == pytest.approx((1.39e-9, -1.0))
    with pytest.raises(ValueError):
        pwl_points([], 0.0, 125e-12, 30e-12, 0.0, 1.0)
