import numpy as np

T = 50e-9   # clock period, s
P1_END = 22e-9   # within a cycle: 3 ns before p1 opens
P2_END = 47e-9   # within a cycle: 3 ns before p2 opens


def read_wrdata(path, names):
    """{name: column} and the time column of a wrdata file holding len(names) vectors."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {len(names)} vectors ({2 * len(names)} columns), "
                         f"got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def per_cycle(t, v, cycles, at):
    """v at time `at` within each of the given cycles."""
    return np.interp(np.asarray(cycles) * T + at, t, v)


def reset_release_cycle(t, rst_int, vdd):
    """The cycle in which rst_int falls (kn_ctrl launches it just after clk falls; the p2
    latch passes it in that cycle's p2, so the first p1 out of reset is the next cycle's)."""
    low = (rst_int < vdd / 2) & (t > 20e-9)
    high_before = np.any((rst_int > vdd / 2) & (t < t[np.argmax(low)])) if low.any() else False
    if not low.any() or not high_before:
        raise ValueError("rst_int never went high and then low: the reset sequence did not run")
    return int(np.floor(t[np.argmax(low)] / T))


def cm_excursion(t, cm, cycles, level):
    """Largest |cm - level| at the ends of p1 and p2 of the given cycles (those the run
    covers), and the largest instantaneous |cm - level| from the first of them on."""
    cycles = np.asarray(cycles)
    sampled = [per_cycle(t, cm, cycles[cycles * T + at <= t[-1]], at) for at in (P1_END, P2_END)]
    sampled = np.concatenate(sampled)
    if sampled.size == 0:
        raise ValueError("no cycle's p1 or p2 end lies within the run")
    after = t >= cycles[0] * T
    return float(np.max(np.abs(sampled - level))), float(np.max(np.abs(cm[after] - level)))
