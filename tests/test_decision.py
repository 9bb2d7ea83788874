import numpy as np
import pytest

from dhomark import counts, decision
from dhomark.rawfile import RawfileError

SUPPLY = 1.62
RELEASE = 1e-9
# Fine steps over the race, coarse ones over the rest of the window, as ngspice takes them.
TIME = np.unique(np.concatenate([np.linspace(0, 20e-9, 20001), np.linspace(20e-9, decision.WINDOW, 1999), [100e-9]]))


def trigp():
    """Rises through half the supply at RELEASE and falls again at 1.5 us."""
    rise = np.clip((TIME - RELEASE) / 0.2e-9 + 0.5, 0, 1)
    fall = np.clip((TIME - 1.5e-6) / 0.2e-9, 0, 1)
    return SUPPLY * rise * (1 - fall)


def latch(decided, left_falls=True):
    """Both nodes fall to 0.6 V together, then split at a constant rate to reach VDD/2 at `decided`."""
    common = np.where(TIME < RELEASE, SUPPLY, np.maximum(SUPPLY - (TIME - RELEASE) / 1e-9, 0.6))
    if decided is None:
        split = np.where(TIME < RELEASE, 0.0, 0.1 * np.clip((TIME - RELEASE) / 1e-9, 0, 1))
    else:
        split = np.clip((TIME - RELEASE) / (decided - RELEASE), 0, None) * 0.5 * SUPPLY
    low = np.maximum(common - split, 0.0)
    high = np.minimum(low + split, SUPPLY)
    return (low, high) if left_falls else (high, low)


def test_settled_known_answer():
    left, right = latch(3.5e-9)
    assert decision.settled(TIME, left, right, SUPPLY) == pytest.approx(3.5e-9, rel=1e-4)
    assert decision.release(TIME, trigp(), SUPPLY) == pytest.approx(RELEASE, rel=1e-4)


def test_settled_takes_the_last_entry():
    left, right = latch(3.5e-9)
    # split dips back under VDD/2 from 6 to 8 ns, so the cell stays past it only from 8 ns on
    dip = (TIME > 6e-9) & (TIME < 8e-9)
    right = np.where(dip, left + 0.2, right)
    assert decision.settled(TIME, left, right, SUPPLY) == pytest.approx(8e-9, abs=2e-12)


def test_generation_times_from_release():
    cells = [latch(1.58e-9), latch(3.5e-9, left_falls=False), latch(51e-9), latch(None)]
    made = decision.generation(TIME, [c[0] for c in cells], [c[1] for c in cells],
                               [decision.release(TIME, trigp(), SUPPLY)] * 4, SUPPLY, decision.WINDOW)
    assert made.bits.tolist() == [0, 1, 0, counts.UNDECIDED]
    assert made.times[:3] == pytest.approx([0.58e-9, 2.5e-9, 50e-9], rel=1e-3)
    assert np.isnan(made.times[3])
    assert decision.slowest([made]) == pytest.approx(50e-9, rel=1e-3)


def stage(stop, cells):
    inside = TIME <= stop * (1 + 1e-12)
    lefts = [latch(decided)[0][inside] for decided in cells]
    rights = [latch(decided)[1][inside] for decided in cells]
    return decision.generation(TIME[inside], lefts, rights, [RELEASE] * len(cells), SUPPLY, stop)


def test_late_cell_decides_after_a_rerun():
    cells = [1.6e-9, 51e-9]
    first = stage(10e-9, cells)
    assert first.bits.tolist() == [0, counts.UNDECIDED]
    extended = decision.extend(first, stage(100e-9, cells))
    assert extended.bits.tolist() == [0, 0]
    assert extended.times == pytest.approx([0.6e-9, 50e-9], rel=1e-3)


def test_cell_that_never_decides_is_a_flip():
    cells = [1.6e-9, None]
    made = decision.extend(decision.extend(stage(10e-9, cells), stage(100e-9, cells)), stage(decision.WINDOW, cells))
    assert made.bits.tolist() == [0, counts.UNDECIDED]
    # decided alike everywhere else, so the flip comes from the undecided read alone
    corners = {"cold": made.bits, "hot": np.array([0, 1])}
    assert counts.flips(np.array([0, 1]), corners).tolist() == [False, True]
    figures = counts.population(np.array([0, 1]), corners, made.bits, np.array([0, 1]), np.array([0, 1]))
    assert figures.undecided == 1 and figures.flips == 1 and figures.missed == 1
    assert decision.median(np.array([1e-9, np.nan, 2e-9])) == 2e-9


def test_rerun_that_disagrees_fails():
    first = stage(10e-9, [1.6e-9, 51e-9])
    other = stage(100e-9, [1.6e-9, 51e-9])
    flipped = decision.Generation(1 - other.bits, other.times, other.stop)
    with pytest.raises(ValueError, match="otherwise"):
        decision.extend(first, flipped)
    with pytest.raises(ValueError, match="not after"):
        decision.extend(other, first)


def test_slow_cell_may_part_in_a_rerun():
    cells = [1.6e-9, 1.7e-9, 1.8e-9, 5e-9, 51e-9]
    first = stage(10e-9, cells)
    later = stage(100e-9, cells)
    parted = decision.Generation(np.where(np.arange(5) == 3, 1 - later.bits, later.bits), later.times, later.stop)
    made = decision.extend(first, parted)
    assert made.bits.tolist() == [0, 0, 0, 0, 0]
    assert made.times[3] == pytest.approx(4e-9, rel=1e-3)
    assert made.parted == 1


def test_all_undecided_has_no_median():
    with pytest.raises(ValueError):
        decision.median(np.array([np.nan, np.nan, 1e-9]))
    with pytest.raises(ValueError):
        decision.slowest([stage(10e-9, [None, None])])


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "before_stop", "split_at_start", "no_release"])
def test_garbled_records_fail(garble):
    left, right = latch(3.5e-9)
    time, release = TIME, RELEASE
    stop = decision.WINDOW
    if garble == "short":
        left = left[:-10]
    elif garble == "nan":
        right = right.copy()
        right[500] = np.nan
    elif garble == "backwards":
        time = TIME.copy()
        time[[100, 101]] = time[[101, 100]]
    elif garble == "before_stop":
        stop = 1.1 * decision.WINDOW
    elif garble == "split_at_start":
        left, right = np.zeros(TIME.size), np.full(TIME.size, SUPPLY)
    elif garble == "no_release":
        with pytest.raises(ValueError):
            decision.release(TIME, np.zeros(TIME.size), SUPPLY)
        return
    with pytest.raises(ValueError):
        decision.generation(time, [left], [right], [release], SUPPLY, stop)


def test_split_before_release_fails():
    left, right = latch(3.5e-9)
    with pytest.raises(ValueError, match="before its release"):
        decision.generation(TIME, [left], [right], [5e-9], SUPPLY, decision.WINDOW)


# RAWFILES

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: population", "Date: Thu Jan  1 00:00:00  1970",
              "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + data.tobytes())


def chunk_vectors(stop, cells):
    inside = TIME <= stop * (1 + 1e-12)
    vectors = {"time": TIME[inside], "v(tmon)": np.zeros(inside.sum()), "v(vmon)": np.full(inside.sum(), SUPPLY)}
    for cell, decided in enumerate(cells):
        left, right = latch(decided)
        vectors[f"v(x{cell}.vl)"] = left[inside]
        vectors[f"v(x{cell}.vr)"] = right[inside]
    vectors["v(trigp0)"] = trigp()[inside]
    return vectors


def test_read_rawfile(tmp_path):
    path = tmp_path / "late.raw"
    write_raw(path, chunk_vectors(100e-9, [1.6e-9, 51e-9, None]))
    made = decision.read(path, 3, 8, SUPPLY, 0.0, 100e-9)
    assert made.bits.tolist() == [0, 0, counts.UNDECIDED]
    assert made.times[:2] == pytest.approx([0.6e-9, 50e-9], rel=1e-3)


def test_truncated_rawfile_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, chunk_vectors(100e-9, [1.6e-9, 51e-9]))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 1000])
    with pytest.raises(RawfileError, match="truncated"):
        decision.read(path, 2, 8, SUPPLY, 0.0, 100e-9)


def test_rawfile_short_of_its_stop_or_a_cell_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, chunk_vectors(10e-9, [1.6e-9, 51e-9]))
    with pytest.raises(RawfileError, match="before tstop"):
        decision.read(path, 2, 8, SUPPLY, 0.0, 100e-9)
    with pytest.raises(ValueError, match="v\\(x2.vl\\)"):
        decision.read(path, 3, 8, SUPPLY, 0.0, 10e-9)
