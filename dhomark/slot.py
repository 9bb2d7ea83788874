import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, reliability

# PRBS9 AND THE SEED
ORDER = 9
PERIOD = 2 ** ORDER - 1          # 511 = 7 x 73 non-zero states
STATE_MASK = 2 ** ORDER - 1      # the LFSR's nine bits
ZERO_LOAD = 0x1FF                # the state that s = 0 loads
S_BITS = 9                       # ID bits 0 to 8, bit 0 in s[0]
D_BITS = 8                       # ID bits 9 to 16, bit 9 in d[0]
SEED_BITS = S_BITS + D_BITS
STEPS = 2 ** D_BITS              # values of d
SEVENTH = (73, 146, 219)         # |d_i - d_j| of the pairs that can meet every 7th frame

# POPULATION
NODES = reliability.NODES
NODE_COUNTS = tuple(range(2, 65))
ID_BITS = 128
FIXED_CHIPS = model.CHIPS        # chips whose 9-bit seeds check Eq. 1
HOP_CHIPS = 130_000              # chips whose 17-bit seeds make the hopping systems
FRAME_NODES = 2_600              # nodes a node count whose frames are followed (100 systems of 26)
FIXED_SEED = 20260301
HOP_SEED = 20260302


def step(state):
    """One LFSR step, on an integer or an integer array:

        state' = (2 state mod 512) | (state[8] ^ state[4])

    The Fibonacci form of x^9 + x^5 + 1 shifting toward the MSB (taps 9 and 5 are state[8] and
    state[4]), as the slot generator's RTL. The new bits obey a(n) = a(n-5) ^ a(n-9).
    """
    return ((state << 1) & STATE_MASK) | (((state >> 8) ^ (state >> 4)) & 1)


def sequence(state, steps):
    """The state and the next `steps` states."""
    states = [state]
    for _ in range(steps):
        states.append(step(states[-1]))
    return states


def cycle():
    """The 511 non-zero states in LFSR order from 0x1FF, and each state's position in that order.

    The position of the all-zero state, which the LFSR never reaches, is -1.
    """
    states = np.array(sequence(ZERO_LOAD, PERIOD - 1))
    position = np.full(2 ** ORDER, -1)
    position[states] = np.arange(PERIOD)
    if step(int(states[-1])) != ZERO_LOAD or np.count_nonzero(position >= 0) != PERIOD:
        raise ValueError("the LFSR does not run through every non-zero state in one period")
    return states, position


STATES, POSITION = cycle()


def load(s):
    """State loaded at SYNC: s, or 0x1FF for s = 0 (so 0x1FF is loaded twice as often)."""
    s = np.asarray(s)
    return np.where(s == 0, ZERO_LOAD, s)


def seed_fields(bits):
    """s = sum_{k<9} b_k 2^k and d = sum_{k<8} b_{9+k} 2^k from ID bits b (last axis, 17 or more)."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.shape[-1] < SEED_BITS:
        raise ValueError(f"a seed needs {SEED_BITS} ID bits, got {bits.shape[-1]}")
    s = bits[..., :S_BITS] @ (1 << np.arange(S_BITS))
    d = bits[..., S_BITS:SEED_BITS] @ (1 << np.arange(D_BITS))
    return s, d


def position(s):
    """p: position in the cycle of the state that s loads."""
    return POSITION[load(s)]


def slot(p, d, frame):
    """SLOT in frame f (f = 0 at SYNC): the state at position p + f (1 + d) mod 511."""
    return STATES[(np.asarray(p) + np.asarray(frame) * (1 + np.asarray(d))) % PERIOD]


def meeting_frames(p_i, d_i, p_j, d_j):
    """Frames 0 to 510 in which nodes i and j hold the same slot.

    They meet when p_i + f (1 + d_i) = p_j + f (1 + d_j) mod 511, that is

        f (d_i - d_j) = p_j - p_i  (mod 511).

    With g = gcd(d_i - d_j, 511), one of 1, 7, 73 or 511, there is a solution only when g divides
    p_j - p_i, and then g of them, 511/g frames apart. Since d lies in 0 to 255, a pair meets
    - once in 511 frames when d_i - d_j shares no factor with 511;
    - every 73rd frame (7 times) when d_i - d_j is a non-zero multiple of 7 and p_i = p_j mod 7,
      and never when d_i - d_j is such a multiple and p_i != p_j mod 7;
    - every 7th frame (73 times) exactly when |d_i - d_j| is 73, 146 or 219 and p_i = p_j mod 73,
      and never when |d_i - d_j| is one of those and p_i != p_j mod 73;
    - in every frame (a lasting collision) when d_i = d_j and p_i = p_j, that is when both s (after
      the zero rule) and d are equal, and never when d_i = d_j and p_i != p_j.
    Differences of positions do not depend on where the cycle is counted from, so the conditions
    hold for p counted from any state.
    """
    difference = (d_i - d_j) % PERIOD
    offset = (p_j - p_i) % PERIOD
    common = math.gcd(difference, PERIOD)
    if offset % common:
        return []
    if common == PERIOD:
        return list(range(PERIOD))
    first = (offset // common) * pow(difference // common, -1, PERIOD // common) % (PERIOD // common)
    return list(range(first, PERIOD, PERIOD // common))


# FIXED SLOTS

def equation_1(nodes, states=PERIOD):
    """Chance that two of n nodes hold the same fixed slot on equally likely states,

        P = 1 - prod_{k<n} (1 - k / states),

    Eq. 1 of "Modified Ring-Oscillator Physical Unclonable Function (RO-PUF) based PRBS Generation as
    a Device Signature in Distributed Brain Implants" (Section II-C), there on 2^9 states.
    """
    return 1.0 - math.prod(1 - k / states for k in range(nodes))


def distinct_chance(nodes, groups):
    """Chance that n independent draws are all different, the values falling in groups of c_g values
    of chance w_g each:

        P = n! [x^n] prod_g (1 + w_g x)^(c_g) = n! sum_{k_1 + k_2 + ... = n} prod_g C(c_g, k_g) w_g^(k_g)

    For one group of N values of chance 1/N this is prod_{k<n} (1 - k/N), as in Eq. 1.
    """
    total = np.zeros(nodes + 1)
    total[0] = 1.0
    for count, chance in groups:
        if count < 0 or chance < 0:
            raise ValueError(f"a group needs a count and a chance that are not negative, got {count}, {chance}")
        # C(c, k) w^k as a running product, which keeps the digits that 1 - P needs
        terms = np.zeros(nodes + 1)
        terms[0] = 1.0
        for k in range(1, min(count, nodes) + 1):
            terms[k] = terms[k - 1] * (count - k + 1) * chance / k
        total = np.convolve(total, terms)[:nodes + 1]
    return float(math.factorial(nodes) * total[nodes])


# s = 0 and s = 0x1FF both load 0x1FF: 510 states with 1/512, one with 2/512
LOAD_GROUPS = ((PERIOD - 1, 1 / 512), (1, 2 / 512))
SEED_GROUPS = (((PERIOD - 1) * STEPS, 1 / (512 * STEPS)), (STEPS, 2 / (512 * STEPS)))


def fixed_collision(nodes):
    """Eq. 1 with the zero rule's weight: 1 - P(all n loaded states differ), 0x1FF at 2/512, the
    other 510 states at 1/512 each."""
    return 1.0 - distinct_chance(nodes, LOAD_GROUPS)


def pool_collision(keys, node_counts):
    """Share of the C(N, n) systems of n chips, taken from a pool of N chips, in which two chips hold
    the same key, for each n of `node_counts`:

        1 - e_n(c) / C(N, n),

    with c_v the number of chips holding key v and e_n the n-th elementary symmetric polynomial (one
    chip from each of n different keys). Keys held by m chips form a group of chance m/N, so
    e_n(c) / C(N, n) = distinct_chance(n, groups) / prod_{k<n} (1 - k/N). This is the exact average
    over every system of the pool, with no further draw.
    """
    keys = np.asarray(keys).ravel()
    chips = keys.size
    _, counts = np.unique(keys, return_counts=True)
    multiplicity, groups = np.unique(counts, return_counts=True)
    groups = [(int(g), m / chips) for m, g in zip(multiplicity, groups)]
    shares = []
    for nodes in node_counts:
        if nodes > chips:
            raise ValueError(f"a pool of {chips} chips holds no system of {nodes}")
        shares.append(1.0 - distinct_chance(nodes, groups) / math.prod(1 - k / chips for k in range(nodes)))
    return np.array(shares)


# HOPPING: CLOSED FORMS

def hop_loss(nodes):
    """Share of a node's frames in which another node holds its slot, 1 - (1 - 1/511)^(n-1).

    In any frame each other node's slot is uniform on the 511 states and independent of this node's,
    whatever the d of either, because p is. The zero rule's weight moves a pair's chance in one frame
    from 1/511 to 513/512^2 or 514/512^2, by less than 4e-6.
    """
    return 1.0 - (1 - 1 / PERIOD) ** (nodes - 1)


def hop_lasting(nodes):
    """Share of n-node systems with a lasting collision: two nodes with equal s (after the zero rule)
    and equal d. It is the birthday problem on 511 x 256 keys, 256 of them (0x1FF with each d) at
    2/(512 x 256) and the rest at 1/(512 x 256); about C(n, 2) x 514 / (512^2 x 256) while small
    (2.5e-3 at 26 nodes).
    """
    return 1.0 - distinct_chance(nodes, SEED_GROUPS)


def seventh_pair():
    """Chance that a pair meets every 7th frame, P(|d_i - d_j| in {73, 146, 219}) P(p_i = p_j mod 73).

    d is uniform on 0 to 255, so P(|d_i - d_j| = k) = 2 (256 - k) / 256^2 and the first factor is
    660 / 65536 (about 1%). Of the 73 classes of positions mod 73, 72 hold 7 states of 1/512 and the
    one with 0x1FF holds 8/512, so the second factor is (72 x 7^2 + 8^2) / 512^2 (about 1/73).
    """
    d_share = sum(2 * (STEPS - k) for k in SEVENTH) / STEPS ** 2
    classes = np.zeros(73)
    np.add.at(classes, np.arange(PERIOD) % 73, 1 / 512)
    classes[POSITION[ZERO_LOAD] % 73] += 1 / 512
    return d_share * float(np.sum(classes ** 2))


def hop_seventh(nodes):
    """Share of n-node systems holding a pair that meets every 7th frame, 1 - (1 - q)^C(n, 2), q the
    pair's chance; about 4% at 26 nodes. Pairs that share a node are taken as independent, an error of
    the order of n^3 q^2 (3e-4 at 26 nodes), well under the spread of a draw of a few thousand systems.
    """
    return 1.0 - (1 - seventh_pair()) ** math.comb(nodes, 2)


# DRAWS OF MODEL CHIPS

def chip_bits(parameters, chips, bits, seed):
    """Noiseless reads of the first `bits` cells of fresh model chips, chips x bits."""
    rng = model.generator(seed)
    return model.read(parameters, model.draw_cells(parameters, (chips, bits), rng))


def fixed_draw(parameters, node_counts=NODE_COUNTS, chips=FIXED_CHIPS, seed=FIXED_SEED):
    """Eq. 1 checked on model chips: for each n, the share of the systems of n out of `chips` model
    chips in which two chips load the same state (their 9-bit s after the zero rule)."""
    s, _ = seed_fields(chip_bits(parameters, chips, SEED_BITS, seed))
    return pool_collision(load(s), node_counts)


@dataclass(frozen=True)
class Hops:
    """Hopping figures of one node count, from model chips' seeds."""
    nodes: int
    lasting: float         # share of every n-chip system of the pool with a lasting collision
    seventh: float         # share of the drawn systems holding a pair that meets every 7th frame
    systems: int           # systems drawn for `seventh`
    loss: float            # share of frames a node loses, over the followed systems
    loss_spread: float     # standard deviation of one followed system's loss
    longest_mean: float    # longest lost run of any node, mean over followed systems without a lasting collision
    longest_max: int       # the longest of those
    followed: int          # systems followed over 511 frames


def lost_frames(p, d):
    """Lost frames of each node, systems x nodes x 511, by following the slots from SYNC.

    Node i holds position p_i + f (1 + d_i) in frame f; it loses the frame when another node of its
    system holds the same position. Frames 0 to 510 are one whole period of every node's hops.
    """
    frames = np.arange(PERIOD, dtype=np.int32)
    p = np.asarray(p, dtype=np.int32)
    d = np.asarray(d, dtype=np.int32)
    held = (p[:, :, None] + frames * (1 + d[:, :, None])) % PERIOD
    sharing = np.zeros(held.shape, dtype=np.int8)
    for node in range(held.shape[1]):
        sharing += held == held[:, node:node + 1, :]
    return sharing > 1


def longest_runs(lost):
    """Longest run of lost frames of each node, counted around the 511-frame period (the hops repeat),
    511 for a node that loses every frame."""
    shape, frames = lost.shape[:-1], lost.shape[-1]
    lost = lost.reshape(-1, frames)
    runs = np.zeros(lost.shape[0], dtype=int)
    every = lost.all(axis=-1)
    runs[every] = frames
    rows = np.flatnonzero(~every & lost.any(axis=-1))
    ending = lost[rows]
    length = 0
    # ending[r, t]: node rows[r] has lost frames t - length to t
    while rows.size:
        length += 1
        runs[rows] = length
        ending = ending & np.roll(lost[rows], length, axis=-1)
        still = ending.any(axis=-1)
        rows, ending = rows[still], ending[still]
    return runs.reshape(shape)


def seventh_systems(p, d, blocks):
    """Systems (block numbers) holding a pair with |d_i - d_j| in {73, 146, 219} and p_i = p_j mod 73.

    Each chip's key (block, p mod 73, d) goes into one sort beside the keys that a partner above it
    would hold, its key plus 73, 146 or 219 (d + 219 < 512, so the shift stays inside the chip's
    class); a shifted key that sorts into a group led by a chip's own key has found a partner.
    """
    keys = (blocks.astype(np.int64) * 73 + p % 73) * 512 + d
    tagged = np.concatenate([keys * 4] + [(keys + gap) * 4 + tag for tag, gap in enumerate(SEVENTH, start=1)])
    tagged.sort()
    value = tagged >> 2
    start = np.ones(value.size, dtype=bool)
    start[1:] = value[1:] != value[:-1]
    leader = np.maximum.accumulate(np.where(start, np.arange(value.size), 0))
    found = ((tagged & 3) != 0) & ((tagged[leader] & 3) == 0)
    return np.unique(value[found] // (73 * 512))


def hop_draw(parameters, node_counts=NODE_COUNTS, chips=HOP_CHIPS, frame_nodes=FRAME_NODES, seed=HOP_SEED):
    """Hopping figures from the 17-bit seeds of `chips` model chips, one Hops per node count.

    Lasting: the exact share over every system of n chips of the pool (pool_collision on the keys
    (p, d)). Every 7th frame: the pool cut into consecutive systems of n chips. Frame loss and the
    longest lost run: the first ceil(frame_nodes / n) of those systems followed over 511 frames. The
    closed forms take each seed bit as 1 with chance 1/2; here each bit is a model cell's read, 1 with
    the model's own ones fraction.
    """
    s, d = seed_fields(chip_bits(parameters, chips, SEED_BITS, seed))
    p = position(s)
    lasting = pool_collision(p * STEPS + d, node_counts)
    results = []
    for nodes, lasting_share in zip(node_counts, lasting):
        systems = chips // nodes
        used = systems * nodes
        seventh = seventh_systems(p[:used], d[:used], np.arange(used) // nodes)

        followed = min(systems, -(-frame_nodes // nodes))
        block_p = p[:followed * nodes].reshape(followed, nodes)
        block_d = d[:followed * nodes].reshape(followed, nodes)
        lost = lost_frames(block_p, block_d)
        losses = lost.mean(axis=(1, 2))
        keys = np.sort(block_p * STEPS + block_d, axis=1)
        lasting_here = np.any(keys[:, 1:] == keys[:, :-1], axis=1)
        runs = longest_runs(lost).max(axis=1)[~lasting_here]
        results.append(Hops(nodes=nodes, lasting=float(lasting_share), seventh=seventh.size / systems,
                            systems=systems, loss=float(losses.mean()),
                            loss_spread=float(losses.std(ddof=1)) if followed > 1 else 0.0,
                            longest_mean=float(runs.mean()) if runs.size else math.nan,
                            longest_max=int(runs.max()) if runs.size else 0, followed=followed))
    return results


# THE 128-BIT ID AND THE SEED IN USE

def id128(population, bits=ID_BITS, nodes=NODES):
    """Uniqueness and the vote read's misidentification of the 128-bit ID, on a corner's Population.

    Uniqueness is the mean pairwise fractional Hamming distance of the noiseless IDs of 1000 model
    chips. The vote read (majority of 5, the tester's reference alike, one screen) keeps
    k = 128 (1 - flagged) bits, each erring with p; the hub takes a node's read for another of n when
    that one lies at no more kept bits than its own reference, at most (n - 1) P(D <= E) with
    E ~ Binomial(k, p) and D ~ Binomial(k, 2 q (1 - q)), q the ones fraction of kept bits.
    Returns (uniqueness, figures of the vote read, misidentification).
    """
    figures = population.figures(reads=reliability.VOTE, screens=1, bits=bits)
    missed = reliability.misidentification(round(figures.kept_bits), figures.error, figures.ones, nodes)
    return model.uniqueness(population.parameters, bits=bits), figures, missed


def seed_change(population, reads=1):
    """Chance that the 17 raw seed bits differ between two power-ups in the field,

        1 - (1 - c)^17,  c = sum_x w(x) 2 P1(x) P0(x),

    c being the chance that one cell's raw bit differs between two power-ups (Population.change):
    P1(x) and P0(x) are the chances that the read mode (one read, or the majority of 5) gives 1 and 0
    for a cell x = dI + I_off, averaged over the slow noise. No mask is applied, since the node has
    none.

    Between two power-ups the fast part (above 1/(2 x 8 us)) is fresh in every read. The slow part
    (from 1/(2 x ten years) to 1/(2 x 8 us)) stays put over the 8 us between the reads of one vote, so
    the vote does not average it, but it is fresh between two power-ups in the part of its band above
    1/(2 x the time between them). It is taken as wholly fresh: power-ups may lie years apart, and at
    a shorter spacing only the slowest decades stay put, which makes a change less likely, so the
    figure is an upper bound. A change of supply or temperature between the two power-ups would add
    the drift of the population bench's corners, which is not counted here.
    """
    return reliability.id_error(population.change(reads), SEED_BITS)


# THE TABLE

COLUMNS = ("nodes", "fixed_uniform", "fixed_weighted", "fixed_draw", "hop_loss", "hop_loss_draw",
           "hop_longest_mean_draw", "hop_longest_max_draw", "hop_lasting", "hop_lasting_draw", "hop_seventh",
           "hop_seventh_draw", "systems_drawn", "systems_followed")


def table(parameters, node_counts=NODE_COUNTS):
    """One row per node count: closed forms beside the draws of model chips."""
    fixed = fixed_draw(parameters, node_counts)
    rows = []
    for drawn, hops in zip(fixed, hop_draw(parameters, node_counts)):
        nodes = hops.nodes
        rows.append({"nodes": nodes, "fixed_uniform": equation_1(nodes), "fixed_weighted": fixed_collision(nodes),
                     "fixed_draw": float(drawn), "hop_loss": hop_loss(nodes), "hop_loss_draw": hops.loss,
                     "hop_longest_mean_draw": hops.longest_mean, "hop_longest_max_draw": hops.longest_max,
                     "hop_lasting": hop_lasting(nodes), "hop_lasting_draw": hops.lasting,
                     "hop_seventh": hop_seventh(nodes), "hop_seventh_draw": hops.seventh,
                     "systems_drawn": hops.systems, "systems_followed": hops.followed})
    return rows


def write_table(path, rows):
    lines = [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(str(row[name]) if isinstance(row[name], int) else f"{row[name]:.6g}"
                              for name in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Columns of a table written by write_table, as arrays; a short or odd line raises."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        values.append([float(field) for field in fields])
    if not values:
        raise ValueError(f"{path}: no rows")
    return dict(zip(COLUMNS, np.array(values).T))
