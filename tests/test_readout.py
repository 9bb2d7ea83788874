import numpy as np
import pytest

from dhomark.readout import (charge, crossings, edge_delays, idle_current, last_crossing, latched_bits,
                             lowest_high, low_node_peak, pulse, shifted_bits, single_crossing, split_at, word)

PERIOD = 1e-6
VLOGIC = 1.8


def serial(bits, valid_from):
    """A clock, and data that changes on rising edges, valid from cycle valid_from."""
    time = np.arange(0, (len(bits) + valid_from + 2) * PERIOD, PERIOD / 100)
    cycle = np.floor(time / PERIOD).astype(int)
    clock = np.where(time % PERIOD < PERIOD / 2, VLOGIC, 0.0)
    index = cycle - valid_from
    inside = (index >= 0) & (index < len(bits))
    data = np.where(inside, np.array(bits + [0])[np.clip(index, 0, len(bits))], 0) * VLOGIC
    return time, clock, data.astype(float), inside * VLOGIC


def trapezoid(time, rises, falls, edge=0.1e-9, high=VLOGIC):
    """Pulses from 0 to high whose edges are centred on the given times."""
    corners, values = [time[0]], [0.0]
    for rise, fall in zip(rises, falls):
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, high, high, 0.0]
    return np.interp(time, corners + [time[-1]], values + [0.0])


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, signal, 0.5) == pytest.approx([0.25])
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([2.75])


def test_shifted_bits_in_order():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, clock, data, valid = serial(bits, valid_from=3)
    taken, read = shifted_bits(time, clock, data, valid, VLOGIC / 2)
    assert read.tolist() == bits
    assert taken[0] == pytest.approx(3.5 * PERIOD, abs=PERIOD / 100)


def test_shifted_bits_reversed_pattern():
    bits = [0, 1, 1, 0, 0, 0, 1, 0]
    time, clock, data, valid = serial(bits, valid_from=2)
    assert shifted_bits(time, clock, data, valid, VLOGIC / 2)[1].tolist() == bits


def test_latched_bits_follow_sign():
    time = np.array([0.0, 1.0])
    left = np.array([[1.8, 1.8], [0.0, 0.0]])
    right = left[::-1]
    assert latched_bits(time, left[0], right[0], 0.5) == 1
    assert latched_bits(time, left[1], right[1], 0.5) == 0


def test_charge_of_known_pulse():
    time = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6, 2e-6 + 1e-12, 3e-6])
    current = np.array([0.0, 0.0, 2e-3, 2e-3, 0.0, 0.0])
    assert charge(time, current, 0.5e-6, 2.5e-6) == pytest.approx(2e-9, rel=1e-3)
    assert charge(time, current, 1.5e-6, 2.5e-6) == pytest.approx(1e-9, rel=1e-3)


def test_charge_outside_record_raises():
    with pytest.raises(ValueError):
        charge(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_word_bit_order():
    assert word([1, 0, 0, 0]) == 1
    assert word([0, 0, 0, 1]) == 8


def test_crossings_reject_garbled_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="not finite"):
        crossings(time, np.array([0.0, np.nan, 1.0]), 0.5)
    with pytest.raises(ValueError, match="shape"):
        crossings(time, np.array([0.0, 1.0]), 0.5)
    with pytest.raises(ValueError, match="backwards"):
        crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_last_crossing_before():
    time = np.linspace(0, 10e-6, 10001)
    clock = trapezoid(time, [1e-6, 2e-6, 3e-6], [1.5e-6, 2.5e-6, 3.5e-6])
    assert last_crossing(time, clock, VLOGIC / 2, 2.7e-6) == pytest.approx(2e-6, abs=1e-12)
    assert last_crossing(time, clock, VLOGIC / 2, 2.7e-6, rising=False) == pytest.approx(2.5e-6, abs=1e-12)
    with pytest.raises(ValueError, match="no rising crossing"):
        last_crossing(time, clock, VLOGIC / 2, 0.9e-6)


def test_single_crossing_needs_exactly_one():
    time = np.linspace(0, 10e-6, 10001)
    strobe = trapezoid(time, [2e-6, 6e-6], [3e-6, 7e-6])
    assert single_crossing(time, strobe, VLOGIC / 2, 1e-6, 4e-6) == pytest.approx(2e-6, abs=1e-12)
    assert single_crossing(time, strobe, VLOGIC / 2, 1e-6, 4e-6, rising=False) == pytest.approx(3e-6, abs=1e-12)
    with pytest.raises(ValueError, match="0 rising"):
        single_crossing(time, strobe, VLOGIC / 2, 3.5e-6, 5e-6)
    with pytest.raises(ValueError, match="2 rising"):
        single_crossing(time, strobe, VLOGIC / 2, 1e-6, 9e-6)


# Two generations: TRIGP rises 0.4 ns, then 0.3 ns, after TRIGN, and falls 0.2 ns, then 0.5 ns, after it.
GENERATIONS = dict(trign_rise=[1e-6, 5e-6], trign_fall=[3e-6, 7e-6],
                   trigp_rise=[1e-6 + 0.4e-9, 5e-6 + 0.3e-9], trigp_fall=[3e-6 + 0.2e-9, 7e-6 + 0.5e-9])


def trigger_lines(trign_rise, trign_fall, trigp_rise, trigp_fall):
    """TRIGN and TRIGP on 10 ns steps, refined to 5 ps around every edge."""
    edges = [edge + np.arange(-2e-9, 2e-9, 5e-12) for edge in trign_rise + trign_fall + trigp_rise + trigp_fall]
    time = np.unique(np.concatenate([np.arange(0, 10e-6, 10e-9)] + edges))
    return time, trapezoid(time, trign_rise, trign_fall), trapezoid(time, trigp_rise, trigp_fall)


def test_edge_delays_known_overlap_and_lead():
    time, trign, trigp = trigger_lines(**GENERATIONS)
    assert edge_delays(time, trign, trigp, VLOGIC / 2) == pytest.approx([0.4e-9, 0.3e-9], abs=1e-12)
    assert edge_delays(time, trign, trigp, VLOGIC / 2, rising=False) == pytest.approx([0.2e-9, 0.5e-9], abs=1e-12)


def test_edge_delays_keep_the_sign_of_a_swapped_order():
    time, trign, trigp = trigger_lines(**GENERATIONS)
    assert edge_delays(time, trigp, trign, VLOGIC / 2) == pytest.approx([-0.4e-9, -0.3e-9], abs=1e-12)
    swapped = dict(GENERATIONS, trigp_fall=[3e-6 - 0.2e-9, 7e-6 + 0.5e-9])
    time, trign, trigp = trigger_lines(**swapped)
    assert edge_delays(time, trign, trigp, VLOGIC / 2, rising=False) == pytest.approx([-0.2e-9, 0.5e-9], abs=1e-12)


def test_edge_delays_missing_or_extra_edge_fails():
    missing = dict(GENERATIONS, trigp_rise=GENERATIONS["trigp_rise"][1:], trigp_fall=GENERATIONS["trigp_fall"][1:])
    time, trign, trigp = trigger_lines(**missing)
    with pytest.raises(ValueError, match="2 edges on the first line and 1"):
        edge_delays(time, trign, trigp, VLOGIC / 2)

    # the first TRIGP edge lost and one more at the end leave the counts equal but the pairs apart
    shifted = dict(GENERATIONS, trigp_rise=[5e-6 + 0.4e-9, 9e-6 + 0.3e-9], trigp_fall=[7e-6 + 0.2e-9, 9.5e-6])
    time, trign, trigp = trigger_lines(**shifted)
    with pytest.raises(ValueError, match="no matching edge"):
        edge_delays(time, trign, trigp, VLOGIC / 2)
    with pytest.raises(ValueError, match="0 edges"):
        edge_delays(time, np.zeros_like(time), np.zeros_like(time), VLOGIC / 2)


def bumps(time, peaks, low=0.05):
    """A low node at `low` with triangular bumps of 0.2 us width, as (centre, height) pairs."""
    node = np.full_like(time, low)
    for centre, height in peaks:
        node += np.clip(height - low - np.abs(time - centre) * (height - low) / 0.1e-6, 0, None)
    return node


def test_low_node_peak_inside_the_pulse_only():
    time = np.linspace(0, 10e-6, 100001)
    word_line = trapezoid(time, [2e-6], [4e-6], high=1.8)
    rise, fall = pulse(time, word_line, 0.9, 1e-6, 5e-6)
    assert (rise, fall) == pytest.approx((2e-6, 4e-6), abs=1e-12)

    # a higher bump outside the pulse is not a read
    for peaks in ([(2.5e-6, 0.12), (3.5e-6, 0.21), (6e-6, 0.6)], [(2.5e-6, 0.21), (3.5e-6, 0.12), (1e-6, 0.6)]):
        low = bumps(time, peaks)
        high = np.full_like(time, 1.8)
        assert low_node_peak(time, low, high, rise, fall) == pytest.approx(0.21, abs=1e-4)
        assert low_node_peak(time, high, low, rise, fall) == pytest.approx(0.21, abs=1e-4)


def test_low_node_peak_takes_the_lower_node_at_each_point():
    time = np.linspace(0, 1e-6, 1001)
    left = np.where(time < 0.5e-6, 0.1, 1.7)
    right = np.where(time < 0.5e-6, 1.7, 0.25)
    assert low_node_peak(time, left, right, 0.1e-6, 0.9e-6) == pytest.approx(0.25)
    assert low_node_peak(time, right, left, 0.1e-6, 0.9e-6) == pytest.approx(0.25)


def test_low_node_peak_and_pulse_reject_bad_input():
    time = np.linspace(0, 1e-6, 11)
    node = np.full_like(time, 0.1)
    with pytest.raises(ValueError, match="outside the record"):
        low_node_peak(time, node, node, 0.5e-6, 2e-6)
    with pytest.raises(ValueError, match="shape"):
        low_node_peak(time, node[:-1], node, 0.1e-6, 0.5e-6)
    with pytest.raises(ValueError, match="0 rising"):
        pulse(time, node, 0.9, 0, 1e-6)


def test_split_at_sign_and_interpolation():
    time = np.array([0.0, 1e-9, 2e-9])
    bitline = np.full(3, 1.8)
    complement = np.array([1.8, 1.5, 1.2])
    assert split_at(time, bitline, complement, 1.5e-9) == pytest.approx(0.45)
    assert split_at(time, complement, bitline, 1e-9) == pytest.approx(-0.3)
    with pytest.raises(ValueError, match="outside"):
        split_at(time, bitline, complement, 3e-9)
    with pytest.raises(ValueError, match="not finite"):
        split_at(time, bitline, np.array([1.8, np.nan, 1.2]), 1e-9)


def test_lowest_high_in_both_orders():
    assert lowest_high([1.71, 0.02, 1.64, 0.05], 0.9) == pytest.approx(1.64)
    assert lowest_high([1.64, 0.02, 1.71, 0.05], 0.9) == pytest.approx(1.64)
    with pytest.raises(ValueError, match="no level"):
        lowest_high([0.02, 0.05], 0.9)
    with pytest.raises(ValueError, match="finite"):
        lowest_high([1.7, np.nan], 0.9)


def idle_record():
    """0.3 uA idle, 5 mA while TRIG is high, and a 2 mA tail of 10 ns after each edge that ends a busy stretch."""
    time = np.unique(np.concatenate([np.linspace(0, 20e-6, 20001), np.linspace(9e-6, 12e-6, 30001)]))
    trig = trapezoid(time, [2e-6, 14e-6], [3e-6, 15e-6], edge=2e-9)
    precharge = VLOGIC - trapezoid(time, [10e-6], [10.5e-6], edge=2e-9)
    current = np.full_like(time, 0.3e-6) + 5e-3 * (trig > VLOGIC / 2)
    for edge in (3e-6, 10.5e-6):
        after = np.clip(time - edge, 0, None)
        current += np.where(time > edge, 2e-3 * np.exp(-after / 10e-9), 0)
    return time, current, [(trig, False), (precharge, True)]


def test_idle_current_known_mean():
    time, current, controls = idle_record()
    idle, window = idle_current(time, current, controls, VLOGIC / 2, 6e-6, 0.5e-6)
    assert idle == pytest.approx(0.3e-6, rel=1e-3)
    assert window == pytest.approx((3.5e-6, 9.5e-6), abs=2e-9)

    # the stretch after the precharge pulse, from the other side
    idle, window = idle_current(time, current, controls, VLOGIC / 2, 12e-6, 0.5e-6)
    assert idle == pytest.approx(0.3e-6, rel=1e-3)
    assert window == pytest.approx((11e-6, 13.5e-6), abs=2e-9)


def test_idle_current_margin_keeps_the_edge_out():
    time, current, controls = idle_record()
    assert idle_current(time, current, controls, VLOGIC / 2, 6e-6, 0.0)[0] > 0.4e-6


def test_idle_current_fails_off_an_idle_stretch():
    time, current, controls = idle_record()
    with pytest.raises(ValueError, match="not idle at"):
        idle_current(time, current, controls, VLOGIC / 2, 2.5e-6, 0.5e-6)
    with pytest.raises(ValueError, match="not idle at"):
        idle_current(time, current, controls, VLOGIC / 2, 10.2e-6, 0.5e-6)
    with pytest.raises(ValueError, match="end of the record"):
        idle_current(time, current, controls, VLOGIC / 2, 1e-6, 0.1e-6)
    with pytest.raises(ValueError, match="twice the margin"):
        idle_current(time, current, controls, VLOGIC / 2, 6e-6, 4e-6)
    with pytest.raises(ValueError, match="no controls"):
        idle_current(time, current, [], VLOGIC / 2, 6e-6, 0.5e-6)
    with pytest.raises(ValueError, match="not finite"):
        idle_current(time, np.where(time > 7e-6, np.nan, current), controls, VLOGIC / 2, 6e-6, 0.5e-6)
