"""Error and noise model of the Mastif temperature sensor."""

from .accuracy import (FIXED_READOUT, Readout, accuracy, choose_readout, digital_offset, error_curve,
                       fit_readout, nearest_code, peak_error, reading, temperature_grid, trim_search)
from .batch import corrected_mu, run_conversions
from .figures import FrontEndFigures, IntegratorFigures, front_end_from_equations
from .modulator import BlockFigures, charge_balance_mu, run_bitstream
from .noise import cycle_noise, mean_cycle_noise, resolution
from .pins import edge_timing
from .readout import temperature
from .residue import dem_rule_violations, read_cycles, residue_corrected_mu

__all__ = ["BlockFigures", "charge_balance_mu", "run_bitstream", "residue_corrected_mu", "read_cycles",
           "dem_rule_violations", "temperature", "run_conversions", "corrected_mu", "FrontEndFigures",
           "IntegratorFigures", "front_end_from_equations", "Readout", "FIXED_READOUT", "reading",
           "temperature_grid", "nearest_code", "trim_search", "error_curve", "peak_error", "accuracy",
           "choose_readout", "fit_readout", "digital_offset", "cycle_noise", "mean_cycle_noise", "resolution", "edge_timing"]
