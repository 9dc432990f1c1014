"""nattap's link budget: the board-tool path, the peak-distortion budget, the error-rate estimate.

- budget.pulse: the wave at the CTLE's input for a transmitter FIR (bench transmitter, channel,
  100 nF AC coupling, the .ibs analog of the receiver) and the pulse at the slicer input through the
  AMI model's CTLE (its AMI_Init impulse); `cursors_for_params` gives a table's "pulse" section.
- budget.pd: the one-tap-DFE peak-distortion eye of a pulse at every phase and FIR, vectorised, with
  the voltage terms of the DFE's threshold DAC, the residual offset and the noise, and the timing
  terms of the jitter.
- budget.choose: the CTLE code, the FIR and the sampling phase with the most vertical margin.
- budget.ber: the error-rate estimate and the bathtub (an estimate, with its assumptions stated).
- budget.agreement: the AMI model's DFE-corrected eye for a bit stream, and its agreement with the
  transistors' eye.
- budget.plot: the bathtub PNG.
Run `python3 -m budget --help`.
"""


class BudgetError(ValueError):
    """A missing or garbled input, or a budget that cannot be formed from it."""
