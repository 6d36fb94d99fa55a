## What was not verified

- Only kn_core is drawn. The OTAs, CMFB, bias, comparator, DAC, clock generator and reset
  latch are simulated as schematics, with estimated wiring loads where their benches say
  so; no top-level layout, no routing between blocks, no extraction of it.
- The whole circuit runs 56 (ring-down), 162 (overload, tt only) and 272 (conversion)
  cycles in transistors. Every figure from longer records (peak SNDR, SNDR against level,
  IM3, the spectra, overload and mode changes at every corner) is the behavioural model's,
  whose parameters come from block simulations at the same corner; it agrees with the
  transistors on the notch (row model_agreement) and on nothing else by a row.
- Thermal noise is an estimate from .noise in static loadings plus analytic kT/C
  (docs/noise.md); no transient noise simulation of the transistors was run. The estimate
  misses the architecture's -64 dBFS budget (signoff/pending: noise_estimate).
- Mismatch: 10 fixed-seed samples of the whole circuit at tt (notch), of kn_clkgen at the
  slow and fast corners at -40 C (at 20 uA and at the ibias end that hurts), and of the
  comparator's offset at tt. The model takes its offsets from one fixed-seed draw at each
  corner; no other mismatch run of the model, the SNDR or the common-mode loop.
- Below about -35 dBFS the one-bit loop locks at a fixed point and the tone is lost
  (Input range; docs/model.md, Low input levels; signoff/pending: low_level_lock). No cure
  is built in this loop; the fourth-order version is the planned one.
- The tolerances run are ibias (-+10 %) and the references' source impedance. Other
  reference levels, another input common mode than vcm and another clock duty than 50 %
  were not run.
- kn_ctrl was routed by the stock flow and timed at the kit's slow (ss, -40 C, 1.60 V) and
  fast (ff, -40 C, 1.95 V) Liberty corners; its routed netlist was not simulated.
- Start-up from a supply ramp is run for the bias and the OTAs' output common mode only
  (power-up bench: a 1 us ramp, at tt and ss_cold in the sign-off, once at ss_hot, ff_hot
  and 18 uA of ibias); the first conversion after power-up, slower ramps, and the power-up
  time under mismatch beyond four samples were not run.
- Not run: supply and reference rejection, clock jitter, ESD, aging, any temperature
  outside -40 to 85 C, any supply outside 1.71 to 1.89 V.
