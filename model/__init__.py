"""model: patap's sampled z-domain loop model (numpy, scipy, control).

After 'A 4-GHz SiGe HBT DLL, Configurable for Skew Cancellation, Multiphase Clocking and Frequency Synthesizing
Applications', section 3.2 (discrete-time model): K = I_CP K_DL / C1 per reference cycle, H(z) = K z^-1 /
(1 - (1 - K) z^-1), the error and jitter transfers.

Modules:
  model.params     Params: one corner's block measurements (JSON), D(band, vctl), K_DL, I_CP, offset
  model.loop       the loop's equations: gain_per_cycle, closed_loop, bandwidth_hz, ripple_jitter_pp
  model.plant      Plant: the analog loop one reference cycle at a time, with the samplers
  model.sequencer  patap_ctrl's control sequence around the plant (cold start)
  model.trim       the pump-current trim table (load_table, and its generator: python3 -m model.trim)
  model.figures    the model bench's figures at one corner
  model.measure    the block measurements on transistors (ngspice decks through meas.spice.run_deck)
"""
from model.params import Params, ParamsError
from model.loop import bandwidth_hz, closed_loop, gain_per_cycle, ripple_jitter_pp
from model.plant import Plant

# model.trim is not imported here, so that `python3 -m model.trim` runs it once, as the command
__all__ = ["Params", "ParamsError", "Plant", "bandwidth_hz", "closed_loop", "gain_per_cycle", "ripple_jitter_pp"]
