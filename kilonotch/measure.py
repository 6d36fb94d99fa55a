from typing import NamedTuple

import numpy as np

FS_HZ = 20e6            # clock, Hz
BAND_HZ = 100e3         # half the channel, each side of fs/4


# --------------------------------------------------------------------------
# input checks
# --------------------------------------------------------------------------

def _as_record(x, min_len, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{what}: expected a 1-D record, got shape {x.shape}")
    if x.size < min_len:
        raise ValueError(f"{what}: record too short ({x.size} samples, need at least {min_len})")
    if not np.all(np.isfinite(x)):
        bad = int(np.count_nonzero(~np.isfinite(x)))
        raise ValueError(f"{what}: record holds {bad} NaN or infinite samples")
    return x


def _check_in_band(f_over_fs, fs, band_hz, what):
    f = float(f_over_fs)
    if not np.isfinite(f) or not 0.0 < f < 0.5:
        raise ValueError(f"{what}: f/fs = {f_over_fs!r} is not a frequency between 0 and fs/2")
    if abs(f * fs - fs / 4.0) > band_hz * (1.0 + 1e-9):
        raise ValueError(
            f"{what}: tone at {f * fs / 1e6:.6f} MHz is outside the band "
            f"fs/4 +- {band_hz / 1e3:g} kHz ({(fs / 4 - band_hz) / 1e6:.4f} to "
            f"{(fs / 4 + band_hz) / 1e6:.4f} MHz)")
    return f


def _bin_of(f_over_fs, n, what):
    k = f_over_fs * n
    kr = int(round(k))
    if abs(k - kr) > 1e-6:
        raise ValueError(
            f"{what}: tone at f/fs = {f_over_fs!r} is not on an FFT bin of a {n}-point "
            f"record (bin {k:.4f}); an off-bin tone leaks through the Hann window and "
            f"reads low: choose f/fs = k/{n}")
    return kr


# --------------------------------------------------------------------------
# ring-down
# --------------------------------------------------------------------------

class RingFit(NamedTuple):
    """Result of ringdown_fit.

    theta          pole angle, rad a sample (pi/2 at fs/4)
    radius         pole radius r (1 = undamped)
    notch_err_pct  (theta / (pi/2) - 1) * 100, % of fs/4
    amplitude      A, at the first sample (same unit as the samples)
    phase          phi, rad
    offset         c, the DC term
    residual_rms   rms of the samples less the fitted ring
    """
    theta: float
    radius: float
    notch_err_pct: float
    amplitude: float
    phase: float
    offset: float
    residual_rms: float


def _ring_basis(r, theta, n):
    env = r ** n
    return np.column_stack([np.ones_like(n), env * np.cos(theta * n), env * np.sin(theta * n)])


def _ring_residual(p, x, n):
    basis = _ring_basis(p[0], p[1], n)
    coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return x - basis @ coef, coef


def ringdown_fit(samples, r_min=0.5, r_max=1.05, min_snr=3.0, max_iter=100):
    """Fit a damped ring sampled once a clock cycle.

    Model:  x[n] = c + A r^n cos(theta n + phi),   n = 0 .. N-1.

    Step 1, linear prediction: a pole pair r e^{+-j theta} obeys
        x[n] = 2 r cos(theta) x[n-1] - r^2 x[n-2] + k,
        k = c (1 - 2 r cos(theta) + r^2),
    so a least-squares fit of x[n] against (x[n-1], x[n-2], 1) gives
    p1 = 2 r cos(theta) and p2 = -r^2. A ring needs a complex pair:
    p2 < 0 and p1^2 + 4 p2 < 0.

    Step 2, refinement: linear prediction is biased by noise in its
    regressors, so (r, theta) are refined by minimising the squared
    residual of the model itself. For fixed (r, theta) the model is
    linear in (c, A cos phi, -A sin phi), which least squares gives
    exactly (variable projection); (r, theta) then follow by
    Gauss-Newton with Levenberg-Marquardt damping.

    Returns a RingFit (theta, radius, notch_err_pct, amplitude, phase,
    offset, residual_rms), with notch_err_pct = (theta / (pi/2) - 1) * 100,
    the notch frequency's error in % of fs/4.

    Raises ValueError for a record shorter than 12 samples, NaN or inf in
    it, a signal that does not ring (no complex pole pair, the ring's rms
    under min_snr times the residual rms, a decay faster than r_min, or
    less than one period of the ring or of its alias in the record), and a
    ring that grows beyond r_max.
    """
    x = _as_record(samples, 12, "ringdown_fit")
    n_len = x.size
    scale = float(np.max(np.abs(x - np.median(x))))
    if scale == 0.0:
        raise ValueError("ringdown_fit: the signal does not ring (record is constant)")

    # Step 1: linear prediction
    reg = np.column_stack([x[1:-1], x[:-2], np.ones(n_len - 2)])
    (p1, p2, _k), *_ = np.linalg.lstsq(reg, x[2:], rcond=None)
    if not (p2 < 0.0 and p1 * p1 + 4.0 * p2 < 0.0):
        raise ValueError(
            "ringdown_fit: the signal does not ring (linear prediction finds no complex "
            f"pole pair: 2 r cos(theta) = {p1:.4g}, -r^2 = {p2:.4g})")
    r = float(np.sqrt(-p2))
    theta = float(np.arccos(np.clip(p1 / (2.0 * r), -1.0, 1.0)))

    # Step 2: variable projection, Gauss-Newton with Levenberg-Marquardt damping
    n = np.arange(n_len, dtype=float)
    p = np.array([min(r, r_max * 1.2), theta])
    res, coef = _ring_residual(p, x, n)
    cost = float(res @ res)
    lam = 1e-3
    for _ in range(max_iter):
        jac = np.empty((n_len, 2))
        for i, h in enumerate((1e-7, 1e-7)):
            dp = np.zeros(2)
            dp[i] = h
            jac[:, i] = (_ring_residual(p + dp, x, n)[0] - res) / h
        jtj = jac.T @ jac
        grad = jac.T @ res
        improved = False
        for _ in range(20):
            step = -np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-30), grad)
            p_new = p + step
            p_new[0] = min(max(p_new[0], 1e-3), r_max * 1.2)
            p_new[1] = min(max(p_new[1], 1e-6), np.pi - 1e-6)
            res_new, coef_new = _ring_residual(p_new, x, n)
            cost_new = float(res_new @ res_new)
            if cost_new <= cost:
                improved = True
                break
            lam *= 10.0
        if not improved:
            break
        rel = (cost - cost_new) / max(cost, 1e-300)
        p, res, coef, cost = p_new, res_new, coef_new, cost_new
        lam = max(lam / 10.0, 1e-12)
        if np.all(np.abs(step) < 1e-12) or rel < 1e-14:
            break

    r, theta = float(p[0]), float(p[1])
    c, ca, cb = (float(v) for v in coef)
    amp = float(np.hypot(ca, cb))
    phi = float(np.arctan2(-cb, ca))
    ring = x - c - res
    resid_rms = float(np.sqrt(np.mean(res * res)))
    ring_rms = float(np.sqrt(np.mean(ring * ring)))

    if ring_rms < min_snr * resid_rms or ring_rms < 1e-9 * scale:
        raise ValueError(
            f"ringdown_fit: the signal does not ring above its noise (ring rms {ring_rms:.3g}, "
            f"residual rms {resid_rms:.3g}, need a ratio of {min_snr:g})")
    if r > r_max:
        raise ValueError(
            f"ringdown_fit: the ring diverges (radius {r:.4f} > {r_max}); the loop is "
            "unstable or the record is not a free ring")
    if r < r_min:
        raise ValueError(
            f"ringdown_fit: the signal does not ring (radius {r:.4f} < {r_min}: it dies "
            "within a few samples)")
    if theta * n_len < 2.0 * np.pi or (np.pi - theta) * n_len < 2.0 * np.pi:
        raise ValueError(
            f"ringdown_fit: the signal does not ring (angle {theta:.4g} rad a sample gives "
            f"less than one period in {n_len} samples)")
    return RingFit(theta=theta, radius=r,
                   notch_err_pct=(theta / (np.pi / 2.0) - 1.0) * 100.0,
                   amplitude=amp, phase=phi, offset=c, residual_rms=resid_rms)


# --------------------------------------------------------------------------
# quadrature demodulation
# --------------------------------------------------------------------------

def hann(n_len):
    """Periodic Hann window, w[n] = 0.5 (1 - cos(2 pi n / N)) (the toolbox's ds_hann)."""
    return 0.5 * (1.0 - np.cos(2.0 * np.pi * np.arange(n_len) / n_len))


def demodulate(bits, f_over_fs, n0=0, fs=FS_HZ, band_hz=BAND_HZ):
    """Quadrature demodulation of a bit stream at a known tone frequency.

    With a window w (Hann) and omega = 2 pi f/fs,

        C = 2 sum_n w[n] b[n] e^{-j omega (n + n0)} / sum_n w[n],

    so a tone b[n] = A cos(omega (n + n0) + phi) reads C = A e^{j phi}
    (to the leakage of its image at -f through the window, under 1e-5 of A
    for f near fs/4 in 256 samples). n0 is the index of bits[0] in the
    whole record (e.g. 32 when the first 32 cycles were discarded), so the
    phase refers to cycle 0.

    Window: Hann. On the ideal loop's 256-cycle stream of a -6 dBFS tone at
    5.05 MHz (64 phases), the error against |STF| = 1 was within
    +-0.06 dB with Hann, +-0.24 dB with no window (its -13 dB, 6 dB/octave
    sidelobes let in the large shaped noise near DC and fs/2), and +-0.06
    to +-0.08 dB with Blackman and 4-term Blackman-Harris (their wider main
    lobes, +-3 to +-4 bins of 78 kHz, take in more of the noise near the
    notch). Hann balances the two.

    Returns (C, |C|): the complex amplitude and its magnitude, full-scale units.
    """
    b = _as_record(bits, 32, "demodulate")
    f = _check_in_band(f_over_fs, fs, band_hz, "demodulate")
    w = hann(b.size)
    n = np.arange(b.size) + n0
    c = 2.0 * np.sum(w * b * np.exp(-2j * np.pi * f * n)) / np.sum(w)
    return complex(c), float(abs(c))


def stf_error_db(bits, f_over_fs, amplitude_fs, stf_mag=1.0, n0=0, fs=FS_HZ,
                 band_hz=BAND_HZ):
    """Error of the recovered tone against the ideal signal transfer, dB:

        20 log10(|C| / (amplitude_fs |STF|)),   |STF| = 1 (STF = -z^-2),

    with C from demodulate(). amplitude_fs is the input tone's amplitude in
    full-scale units (-6 dBFS: 10^(-6/20) = 0.501).
    """
    if not (np.isfinite(amplitude_fs) and amplitude_fs > 0.0):
        raise ValueError(f"stf_error_db: input amplitude {amplitude_fs!r} must be positive")
    if not (np.isfinite(stf_mag) and stf_mag > 0.0):
        raise ValueError(f"stf_error_db: |STF| {stf_mag!r} must be positive")
    _, mag = demodulate(bits, f_over_fs, n0=n0, fs=fs, band_hz=band_hz)
    if mag == 0.0:
        raise ValueError("stf_error_db: no tone at all in the bit stream")
    return float(20.0 * np.log10(mag / (amplitude_fs * stf_mag)))


# --------------------------------------------------------------------------
# spectrum: SNDR and IM3
# --------------------------------------------------------------------------

def _spectrum(x):
    """Hann-windowed FFT scaled so that a tone of amplitude A on bin k reads
    |X[k]| = A (X = fft(w x) / (N/4), the toolbox's convention)."""
    return np.fft.fft(hann(x.size) * x) / (x.size / 4.0)


def _band_bins(n_len, fs, band_hz):
    lo = int(round((fs / 4.0 - band_hz) / fs * n_len))
    hi = int(round((fs / 4.0 + band_hz) / fs * n_len))
    return lo, hi


def sndr_db(bits, f_over_fs, band_hz=BAND_HZ, fs=FS_HZ, nsig=1):
    """SNDR in the band fs/4 +- band_hz, as the Delta-Sigma Toolbox's
    calculateSNR defines it:

        X = fft(w b) / (N/4),  w the periodic Hann window;
        band bins f1 = round((fs/4 - band) N / fs) .. f2 = round((fs/4 + band) N / fs);
        signal bins: the tone bin k0 and k0 +- nsig (nsig = 1: a bin-centred
        tone's Hann main lobe is exactly those three bins);
        SNDR = 20 log10( ||X[signal]|| / ||X[band, not signal]|| ).

    Every other bin in the band, harmonics and noise alike, counts as noise.
    The tone must sit on a bin (f/fs = k/N): off a bin it leaks out of its
    three bins through the window and reads up to 6 dB low, so that is an
    error here.
    """
    b = _as_record(bits, 64, "sndr_db")
    f = _check_in_band(f_over_fs, fs, band_hz, "sndr_db")
    n_len = b.size
    k0 = _bin_of(f, n_len, "sndr_db")
    lo, hi = _band_bins(n_len, fs, band_hz)
    if k0 - nsig < lo or k0 + nsig > hi:
        raise ValueError(
            f"sndr_db: the tone's bins {k0 - nsig}..{k0 + nsig} are not all inside the band "
            f"bins {lo}..{hi}")
    if (hi - lo + 1) - (2 * nsig + 1) < 2:
        raise ValueError(
            f"sndr_db: record too short ({n_len} samples): the band holds only "
            f"{hi - lo + 1} bins, fewer than 2 beside the tone's")
    spec = _spectrum(b)
    band = np.arange(lo, hi + 1)
    is_sig = np.abs(band - k0) <= nsig
    s = np.linalg.norm(spec[band[is_sig]])
    noise = np.linalg.norm(spec[band[~is_sig]])
    if s == 0.0:
        raise ValueError("sndr_db: no signal in the tone's bins")
    if noise == 0.0:
        return float("inf")
    return float(20.0 * np.log10(s / noise))


def tone_dbfs(bits, f_over_fs, nsig=1):
    """Level of a bin-centred tone in dBFS: its amplitude from the power of
    its Hann main lobe, A = ||X[k0-nsig .. k0+nsig]|| / sqrt(1 + 2 (1/2)^2)
    (a Hann-windowed bin-centred tone puts A, A/2, A/2 on bins k0, k0 +- 1),
    20 log10(A). The tone must sit on an FFT bin."""
    b = _as_record(bits, 64, "tone_dbfs")
    f = float(f_over_fs)
    if not (np.isfinite(f) and 0.0 < f < 0.5):
        raise ValueError(f"tone_dbfs: f/fs = {f_over_fs!r} is not between 0 and fs/2")
    k0 = _bin_of(f, b.size, "tone_dbfs")
    if k0 - nsig < 1 or k0 + nsig > b.size // 2 - 1:
        raise ValueError(f"tone_dbfs: bin {k0} too close to DC or fs/2")
    spec = _spectrum(b)
    lobe_power = 1.5 if nsig >= 1 else 1.0        # 1 + (1/2)^2 + (1/2)^2; Hann's lobe ends at +-1
    a = np.linalg.norm(spec[k0 - nsig:k0 + nsig + 1]) / np.sqrt(lobe_power)
    if a == 0.0:
        return float("-inf")
    return float(20.0 * np.log10(a))


def im3_dbfs(bits, f1_over_fs, f2_over_fs, band_hz=BAND_HZ, fs=FS_HZ, nsig=1):
    """Third-order intermodulation of two in-band tones, dBFS.

    The products sit at 2 f1 - f2 and 2 f2 - f1; each is read as
    tone_dbfs() reads a tone (Hann, the product's main-lobe bins), and the
    larger is returned. For y = x + c3 x^3 with x = A (cos w1 n + cos w2 n),
    each product has amplitude (3/4) |c3| A^3, so IM3 = 20 log10(0.75 |c3| A^3).

    Both tones must be in the band fs/4 +- band_hz and on FFT bins, with
    their products' bins apart from the tones' bins and from DC and fs/2.
    Returns a float (dBFS; the stretch row asks <= -60 dBFS for two -12 dBFS
    tones).
    """
    lv = im3_levels_dbfs(bits, f1_over_fs, f2_over_fs, band_hz=band_hz, fs=fs, nsig=nsig)
    return max(lv)


def im3_levels_dbfs(bits, f1_over_fs, f2_over_fs, band_hz=BAND_HZ, fs=FS_HZ, nsig=1):
    """Levels of the two IM3 products (2 f1 - f2, 2 f2 - f1), dBFS (see im3_dbfs)."""
    b = _as_record(bits, 64, "im3_dbfs")
    f1 = _check_in_band(f1_over_fs, fs, band_hz, "im3_dbfs (f1)")
    f2 = _check_in_band(f2_over_fs, fs, band_hz, "im3_dbfs (f2)")
    n_len = b.size
    k1 = _bin_of(f1, n_len, "im3_dbfs (f1)")
    k2 = _bin_of(f2, n_len, "im3_dbfs (f2)")
    if abs(k1 - k2) <= 2 * nsig:
        raise ValueError(f"im3_dbfs: tones on bins {k1} and {k2} are too close to resolve")
    out = []
    for kp in (2 * k1 - k2, 2 * k2 - k1):
        if kp - nsig < 1 or kp + nsig > n_len // 2 - 1:
            raise ValueError(f"im3_dbfs: IM3 product on bin {kp} falls near DC or fs/2")
        out.append(tone_dbfs(b, kp / n_len, nsig=nsig))
    return tuple(out)
