import math
from itertools import combinations, product

import numpy as np
import pytest

from dhomark import model, reliability, slot
from dhomark.model import Parameters

TT = Parameters.from_trips(model.TT_SIGMA, model.TT_TRIP, model.TT_TRIP_LEFT, model.TT_TRIP_RIGHT, 0.0)
PAIR_LASTING = 514 / (512 ** 2 * 256)      # equal s after the zero rule, and equal d
PAIR_SEVENTH = 660 / 256 ** 2 * 3592 / 512 ** 2


# PRBS9

def test_lfsr_runs_through_511_states():
    states = slot.sequence(0x001, 511)
    assert states[-1] == 0x001
    assert len(set(states[:-1])) == 511
    assert 0 not in states


def test_lfsr_from_a_known_seed():
    # By hand: state[8] ^ state[4] enters at the LSB as the state shifts toward the MSB.
    assert slot.sequence(0x001, 9) == [0x001, 0x002, 0x004, 0x008, 0x010, 0x021, 0x042, 0x084, 0x108, 0x011]
    # From all ones the new bits follow a(n) = a(n-5) ^ a(n-9) with nine ones before them.
    assert [state & 1 for state in slot.sequence(0x1FF, 11)[1:]] == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1]


def test_new_bits_obey_the_polynomial():
    bits = [state & 1 for state in slot.sequence(0x0A5, 600)]
    assert all(bits[n] == bits[n - 5] ^ bits[n - 9] for n in range(9, len(bits)))


def test_step_works_on_arrays():
    states = np.arange(1, 512)
    assert np.array_equal(slot.step(states), [slot.step(int(state)) for state in states])
    assert sorted(slot.step(states)) == list(range(1, 512))


def test_cycle_positions():
    assert slot.STATES[0] == 0x1FF
    assert slot.POSITION[0] == -1
    assert np.array_equal(slot.POSITION[slot.STATES], np.arange(511))


# SEED

def test_zero_rule():
    assert slot.load(0) == 0x1FF
    assert slot.load(0x0A5) == 0x0A5
    positions = slot.position(np.arange(512))
    assert positions.min() == 0
    assert np.bincount(positions).tolist() == [2] + [1] * 510       # 0x1FF sits at position 0


def test_seed_fields_take_bits_0_to_16():
    bits = np.zeros((4, 128), dtype=int)
    bits[0, 0] = bits[1, 8] = bits[2, 9] = bits[3, 16] = 1
    bits[:, 17:] = 1                     # later bits are not part of the seed
    s, d = slot.seed_fields(bits)
    assert s.tolist() == [1, 256, 0, 0]
    assert d.tolist() == [0, 0, 1, 128]
    with pytest.raises(ValueError):
        slot.seed_fields(np.zeros(16, dtype=int))


@pytest.mark.parametrize("s, d", [(0x000, 0), (0x1FF, 255), (0x0A5, 17), (0x100, 73)])
def test_slot_follows_the_lfsr(s, d):
    state = int(slot.load(s))
    for frame in range(12):
        assert slot.slot(slot.position(s), d, frame) == state
        for _ in range(1 + d):
            state = slot.step(state)


# MEETINGS

def followed_meetings(p_i, d_i, p_j, d_j):
    frames = np.arange(511)
    return np.flatnonzero(slot.slot(p_i, d_i, frames) == slot.slot(p_j, d_j, frames)).tolist()


@pytest.mark.parametrize("p_i, d_i, p_j, d_j, count", [
    (10, 3, 200, 100, 1),                # d differ by 97, prime to 511
    (10, 3, 10 + 7 * 30, 3 + 14, 7),     # d differ by 14, p equal mod 7
    (10, 3, 11, 3 + 14, 0),              # d differ by 14, p not equal mod 7
    (5, 200, 5 + 73 * 4, 200 - 73, 73),  # d differ by 73, p equal mod 73
    (5, 0, 5 + 73, 219, 73),             # d differ by 219
    (5, 0, 6, 146, 0),                   # d differ by 146, p not equal mod 73
    (40, 9, 40, 9, 511),                 # lasting
    (40, 9, 41, 9, 0),                   # equal d, different s
])
def test_meeting_frames_against_the_slots(p_i, d_i, p_j, d_j, count):
    frames = slot.meeting_frames(p_i, d_i, p_j, d_j)
    assert frames == followed_meetings(p_i, d_i, p_j, d_j)
    assert len(frames) == count


def test_every_seventh_frame_condition():
    # Every difference of d and of p: the pair meets in 73 frames of 511 exactly when |d_i - d_j| is
    # 73, 146 or 219 and p_i = p_j mod 73, as the closed form says.
    frames = np.arange(511)
    offsets = np.arange(511)
    for difference in range(-255, 256):
        meetings = np.count_nonzero((frames[None, :] * difference - offsets[:, None]) % 511 == 0, axis=1)
        seventh = (abs(difference) in slot.SEVENTH) & (offsets % 73 == 0)
        assert np.array_equal(meetings == 73, seventh)
        if difference == 0:
            assert np.array_equal(meetings, np.where(offsets == 0, 511, 0))
        elif difference % 7 == 0:
            assert np.array_equal(meetings, np.where(offsets % 7 == 0, 7, 0))
        elif abs(difference) not in slot.SEVENTH:
            assert np.all(meetings == 1)


# FIXED SLOTS

def test_equation_1_on_511_states():
    assert slot.equation_1(26) == pytest.approx(0.476, abs=5e-4)
    # On the paper's 2^9 states fewer than 27 nodes keep it under 50% (its Section II-C).
    assert slot.equation_1(26, 512) < 0.5 < slot.equation_1(27, 512)
    assert slot.equation_1(2) == pytest.approx(1 / 511)


def test_distinct_chance_against_every_draw():
    groups = [(2, 0.1), (1, 0.3), (2, 0.25)]
    chances = [0.1, 0.1, 0.3, 0.25, 0.25]
    for nodes in (2, 3, 4):
        direct = sum(math.prod(chances[value] for value in draw)
                     for draw in product(range(5), repeat=nodes) if len(set(draw)) == nodes)
        assert slot.distinct_chance(nodes, groups) == pytest.approx(direct, rel=1e-12)
    assert slot.distinct_chance(26, [(511, 1 / 511)]) == pytest.approx(1 - slot.equation_1(26), rel=1e-12)
    assert slot.distinct_chance(6, [(5, 0.2)]) == 0.0


def test_equation_1_with_the_zero_rule():
    assert slot.fixed_collision(2) == pytest.approx(514 / 512 ** 2, rel=1e-12)
    assert slot.fixed_collision(26) == pytest.approx(0.4769, abs=1e-4)
    assert slot.fixed_collision(26) > slot.equation_1(26)


def test_pool_collision_against_every_system():
    keys = [3, 1, 4, 1, 5, 9, 2, 6, 5, 3, 5]
    shares = slot.pool_collision(keys, (2, 3, 4, 6))
    for nodes, share in zip((2, 3, 4, 6), shares):
        systems = list(combinations(keys, nodes))
        assert share == pytest.approx(sum(len(set(system)) < nodes for system in systems) / len(systems),
                                      rel=1e-12)
    assert slot.pool_collision(np.arange(100), (2, 30)).tolist() == pytest.approx([0.0, 0.0], abs=1e-12)
    with pytest.raises(ValueError):
        slot.pool_collision(keys, (12,))


def test_fixed_draw_of_1000_model_chips():
    # The draw's spread comes from the pool's equal pairs, about m = C(1000, 2) x 514/512^2 = 980 of
    # them, so a share P = 1 - exp(-L) spreads by about L exp(-L) / sqrt(m); four of those are allowed.
    counts = (8, 26, 64)
    drawn = slot.fixed_draw(TT, counts)
    pairs = math.comb(slot.FIXED_CHIPS, 2) * 514 / 512 ** 2
    for nodes, share in zip(counts, drawn):
        expected = slot.fixed_collision(nodes)
        rate = -math.log1p(-expected)
        assert abs(share - expected) < 4 * rate * math.exp(-rate) / math.sqrt(pairs)


# HOPPING

def test_hopping_closed_forms():
    assert slot.hop_loss(26) == pytest.approx(0.0478, abs=1e-4)
    assert slot.hop_loss(26) == pytest.approx(25 / 511, rel=0.03)
    assert slot.hop_lasting(2) == pytest.approx(PAIR_LASTING, rel=1e-9)
    assert slot.hop_lasting(26) == pytest.approx(2.5e-3, rel=0.02)
    assert slot.hop_lasting(26) == pytest.approx(325 * PAIR_LASTING, rel=0.01)
    assert slot.seventh_pair() == pytest.approx(PAIR_SEVENTH, rel=1e-12)
    assert slot.hop_seventh(26) == pytest.approx(0.044, abs=1e-3)


def test_lost_frames_against_the_slots():
    rng = np.random.default_rng(3)
    p = rng.integers(0, 511, (3, 6))
    d = rng.integers(0, 256, (3, 6))
    p[0, 1], d[0, 1] = p[0, 0], d[0, 0]                # a lasting pair
    p[1, 2], d[1, 2] = (p[1, 3] + 146) % 511, (d[1, 3] + 73) % 256
    lost = slot.lost_frames(p, d)
    frames = np.arange(511)
    for system in range(3):
        held = np.array([slot.slot(p[system, node], d[system, node], frames) for node in range(6)])
        expected = np.array([[np.count_nonzero(held[:, frame] == held[node, frame]) > 1 for frame in frames]
                             for node in range(6)])
        assert np.array_equal(lost[system], expected)
    assert lost[0, 0].all() and lost[0, 1].all()


def test_longest_runs_wrap_around_the_period():
    lost = np.zeros((4, 511), dtype=bool)
    lost[0, [509, 510, 0, 1, 5]] = True
    lost[1] = True
    lost[2, 100:103] = True
    lost[2, 200] = True
    assert slot.longest_runs(lost).tolist() == [4, 511, 3, 0]
    assert slot.longest_runs(lost.reshape(2, 2, 511)).tolist() == [[4, 511], [3, 0]]


def test_seventh_systems_against_every_pair():
    rng = np.random.default_rng(4)
    nodes, systems = 12, 300
    p = rng.integers(0, 511, nodes * systems)
    d = rng.integers(0, 256, nodes * systems)
    p[5], d[5] = (p[7] + 73 * 3) % 511, d[7] - 146 if d[7] >= 146 else d[7] + 146
    blocks = np.arange(p.size) // nodes
    found = slot.seventh_systems(p, d, blocks)
    expected = [block for block in range(systems)
                if any(abs(d[i] - d[j]) in slot.SEVENTH and (p[i] - p[j]) % 73 == 0
                       for i, j in combinations(range(block * nodes, (block + 1) * nodes), 2))]
    assert found.tolist() == expected
    assert 0 in expected


@pytest.fixture(scope="module")
def hops():
    return {hop.nodes: hop for hop in slot.hop_draw(TT, (2, 8, 26, 64))}


@pytest.mark.parametrize("nodes", [2, 8, 26, 64])
def test_hopping_draws_match_the_closed_forms(hops, nodes):
    hop = hops[nodes]

    # Lasting: the pool holds about m = C(130000, 2) x 7.7e-6 = 65,000 equal pairs, so the share over
    # its systems spreads by about 1/sqrt(m) of itself; four of those are allowed.
    pairs = math.comb(slot.HOP_CHIPS, 2) * PAIR_LASTING
    assert hop.lasting == pytest.approx(slot.hop_lasting(nodes), rel=4 / math.sqrt(pairs))

    # Every 7th frame and frame loss: four binomial or sample spreads of the drawn systems.
    seventh = slot.hop_seventh(nodes)
    assert abs(hop.seventh - seventh) < 4 * math.sqrt(seventh * (1 - seventh) / hop.systems)
    assert abs(hop.loss - slot.hop_loss(nodes)) < 4 * hop.loss_spread / math.sqrt(hop.followed)


def test_hopping_draws_at_26_nodes(hops):
    hop = hops[26]
    assert hop.systems == slot.HOP_CHIPS // 26
    assert hop.followed == 100
    assert hop.loss == pytest.approx(0.049, abs=0.003)
    assert hop.lasting == pytest.approx(2.5e-3, rel=0.03)
    assert hop.seventh == pytest.approx(0.04, abs=0.01)
    assert 2 <= hop.longest_mean <= hop.longest_max <= 8


def test_two_nodes_never_lose_two_frames_in_a_row(hops):
    # Meeting in frames f and f + 1 needs equal d, and then the pair meets always or never.
    assert hops[2].longest_max == 1
    assert hops[64].longest_max > hops[8].longest_max


def test_table_round_trip(tmp_path):
    rows = slot.table(TT, (2, 26))
    path = tmp_path / "slot.csv"
    slot.write_table(path, rows)
    columns = slot.read_table(path)
    assert columns["nodes"].tolist() == [2, 26]
    assert columns["fixed_weighted"][1] == pytest.approx(slot.fixed_collision(26), rel=1e-5)
    assert columns["hop_lasting_draw"][1] == pytest.approx(rows[1]["hop_lasting_draw"], rel=1e-5)
    path.write_text(path.read_text() + "64,0.5\n")
    with pytest.raises(ValueError):
        slot.read_table(path)


# THE 128-BIT ID AND THE SEED IN USE

def test_128_bits_double_the_kept_bits():
    measured = Parameters(sigma=1.0, offset=0.0, skew_left=-0.2, skew_right=0.2, noise=0.0)
    population = reliability.Population(measured, 0.04, 0.02)
    uniqueness, figures, missed = slot.id128(population)
    short = population.figures(reads=reliability.VOTE, screens=1)
    assert figures.kept_bits == pytest.approx(2 * short.kept_bits, rel=1e-12)
    assert figures.error == short.error
    assert missed == reliability.misidentification(round(figures.kept_bits), figures.error, figures.ones)
    assert missed < reliability.misidentification(round(short.kept_bits), short.error, short.ones)
    assert uniqueness == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("fast, slow", [(0.1, 0.0), (0.05, 0.05), (0.0, 0.1), (0.3, 0.2)])
def test_one_read_changes_as_two_correlated_signs(fast, slow):
    # Two power-ups read sign(x + n1) and sign(x + n2), n fresh with fast^2 + slow^2, x ~ N(0, 1):
    # they differ with arccos(rho) / pi, rho = 1 / (1 + fast^2 + slow^2).
    population = reliability.Population(Parameters(1.0, 0.0, -0.3, 0.3, 0.0), fast, slow)
    rho = 1 / (1 + fast ** 2 + slow ** 2)
    assert population.change(1) == pytest.approx(math.acos(rho) / math.pi, rel=1e-3)


def test_vote_change_matches_seeded_draws():
    fast, slow, cells = 0.1, 0.05, 400_000
    rng = np.random.default_rng(12)
    x = rng.normal(0.0, 1.0, cells)

    def power_up():
        held = x + rng.normal(0.0, slow, cells)
        return (held[:, None] + rng.normal(0.0, fast, (cells, reliability.VOTE)) > 0).sum(axis=1) > 2

    changed = np.count_nonzero(power_up() != power_up())
    population = reliability.Population(Parameters(1.0, 0.0, -0.3, 0.3, 0.0), fast, slow)
    expected = population.change(reliability.VOTE) * cells
    assert abs(changed - expected) < 4 * math.sqrt(expected)
    assert population.change(reliability.VOTE) < population.change(1)


def test_seed_change_of_17_bits():
    population = reliability.Population(Parameters(1.0, 0.0, -0.3, 0.3, 0.0), 0.05, 0.02)
    for reads in (1, 5):
        bit = population.change(reads)
        assert slot.seed_change(population, reads) == pytest.approx(1 - (1 - bit) ** 17, rel=1e-12)
    assert slot.seed_change(reliability.Population(Parameters(1.0, 0.0, -0.3, 0.3, 0.0), 0.0, 0.0)) == 0.0
