## What was not verified

- Only kn_core is drawn. The OTAs, CMFB, bias, comparator, DAC, clock generator and reset
  latch are simulated as schematics, with estimated wiring loads where their benches say
  so; no top-level layout, no routing between blocks, no extraction of it.
- The whole circuit runs 80 (ring-down), 202 (overload, tt only) and 288 (conversion)
  cycles in transistors. Every figure from longer records (peak SNDR, SNDR against level,
  IM3, the spectra, overload and mode changes at every corner) is the behavioural model's,
  whose parameters come from block simulations at the same corner; it agrees with the
  transistors on the notch (row model_agreement) and on nothing else by a row.
- Thermal noise is an estimate from .noise in static loadings plus analytic kT/C (Noise
  estimate, below); no transient noise simulation of the transistors was run. The estimate
  misses the architecture's -64 dBFS budget (signoff/pending: noise_estimate).
- Mismatch: 10 fixed-seed samples of the whole circuit at tt (notch), of kn_clkgen at the
  slow and fast corners at -40 C, and 10 to 30 of the comparator's offset at tt; no
  mismatch run of the model or of the SNDR.
- Below about -35 dBFS the one-bit loop locks at a fixed point (bits all +1) and the tone
  is lost, noise included (the model: SNDR -22 to -24 dB at -40 dBFS, 22 to 25 dB at -30
  dBFS; docs/model.md, Low input levels). The transistors lock the same way: the modulator
  deck at tt with a -40 dBFS tone holds dout at 1 from cycle 11 (plain ngspice, 120 cycles,
  on the CI deck of commit 182cc8f, 2026-12-22 03:56 to 04:01 UTC). Use it from about -30
  dBFS to 0 dBFS, with gain ahead of it; no cure is built (signoff/pending: low_level_lock).
- kn_ctrl was routed by the stock flow and timed at the kit's slow (ss, -40 C, 1.60 V) and
  fast (ff, -40 C, 1.95 V) Liberty corners; its routed netlist was not simulated, and the
  analog latches' setup inside its 5 ns margin is estimated from device sizes.
- Not run: supply and reference rejection, clock jitter, start-up from power-up, ESD,
  aging, any temperature outside -40 to 85 C, any supply outside 1.71 to 1.89 V.
