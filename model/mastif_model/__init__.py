"""Error and noise model of the Mastif temperature sensor."""

from .modulator import BlockFigures, charge_balance_mu, run_bitstream
from .readout import temperature
from .residue import dem_rule_violations, read_cycles, residue_corrected_mu

__all__ = ["BlockFigures", "charge_balance_mu", "run_bitstream", "residue_corrected_mu", "read_cycles", "dem_rule_violations",
           "temperature"]
