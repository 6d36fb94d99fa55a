import numpy as np

FS_VOLTS = 0.5          # V differential per full-scale unit (0 dBFS amplitude)

# First-cut coefficients (architecture, section "Loop and first-cut capacitors")
A_COEF = 0.25           # a = Ca0/Ci1 = 2/8
R_COEF = 1.0            # r = +Cr/Ci1 = 8/8
X_COEF = -2.0           # x = -Cx/Ci2 = -16/8
D_COEF = -2.0           # D = -Cd/Ci2 = -16/8


def run_loop(u, a=A_COEF, r=R_COEF, x=X_COEF, D=D_COEF, v1_0=0.0, v2_0=0.0,
             limit=1e6, opened=False):
    """Run the loop equations on an input sequence.

    u       input, full-scale units, one sample a clock cycle (u[n] is the
            input sampled for cycle n)
    a, r, x, D
            loop coefficients (see the module docstring)
    v1_0, v2_0
            initial states in full-scale units (0 after a reset)
    limit   stop early once |v1| or |v2| exceeds this (full-scale units),
            so a diverging loop does not overflow; the rest of the
            returned arrays are then NaN
    opened  True: the loop is opened (y not fed back, as in ring-down);
            the bits are still returned

    Returns (bits, v1, v2): bits[n] = y[n] = sign(v2[n]) in {-1, +1}
    (sign(0) = +1, as a comparator with no offset resolves it), and the
    states v1[n], v2[n] in volts differential at the start of cycle n.
    """
    u = np.asarray(u, dtype=float)
    n_total = u.size
    bits = np.full(n_total, np.nan)
    s1 = np.full(n_total, np.nan)
    s2 = np.full(n_total, np.nan)
    v1, v2 = float(v1_0), float(v2_0)
    for n in range(n_total):
        if abs(v1) > limit or abs(v2) > limit:
            break
        s1[n], s2[n] = v1, v2
        y = 1.0 if v2 >= 0.0 else -1.0
        bits[n] = y
        fb = 0.0 if opened else y
        v1, v2 = v1 + a * (u[n] - fb) + r * v2, v2 + x * v1 + D * v2
    return bits, s1 * FS_VOLTS, s2 * FS_VOLTS


def resonator_poles(r=R_COEF, x=X_COEF, D=D_COEF):
    """Poles of the opened resonator: roots of z^2 - (2 + D) z + (1 - R + D), R = x r."""
    R = x * r
    return np.roots([1.0, -(2.0 + D), 1.0 - R + D])


def _poly(z, r, x, D):
    R = x * r
    return z * z - (2.0 + D) * z + (1.0 - R + D)


def ntf(z, k=2.0, a=A_COEF, r=R_COEF, x=X_COEF, D=D_COEF):
    """NTF(z) = P(z) / (P(z) + k a x), quantizer gain k (k = 2: NTF = 1 + z^-2)."""
    z = np.asarray(z, dtype=complex)
    p = _poly(z, r, x, D)
    return p / (p + k * a * x)


def stf(z, k=2.0, a=A_COEF, r=R_COEF, x=X_COEF, D=D_COEF):
    """STF(z) = k a x / (P(z) + k a x) (k = 2: STF = -z^-2)."""
    z = np.asarray(z, dtype=complex)
    p = _poly(z, r, x, D)
    return k * a * x / (p + k * a * x)


def ntf_zeros(r=R_COEF, x=X_COEF, D=D_COEF):
    """Zeros of the NTF: the resonator poles (z = +-j at R = D = -2)."""
    return resonator_poles(r, x, D)


def ntf_poles(k=2.0, a=A_COEF, r=R_COEF, x=X_COEF, D=D_COEF):
    """Poles of the NTF with quantizer gain k: roots of P(z) + k a x."""
    R = x * r
    return np.roots([1.0, -(2.0 + D), 1.0 - R + D + k * a * x])


def stf_mag(f_over_fs, k=2.0, **coef):
    """|STF| at f/fs (1 at every frequency for the first cut with k = 2)."""
    return np.abs(stf(np.exp(2j * np.pi * np.asarray(f_over_fs)), k, **coef))


def tone(n_samples, f_over_fs, amplitude_fs, phase=0.0):
    """u[n] = amplitude cos(2 pi f/fs n + phase), full-scale units."""
    n = np.arange(n_samples)
    return amplitude_fs * np.cos(2.0 * np.pi * f_over_fs * n + phase)


def dbfs_to_fs(level_dbfs):
    """Amplitude in full-scale units of a tone at level_dbfs."""
    return 10.0 ** (level_dbfs / 20.0)
