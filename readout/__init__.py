"""kaycolumn readout: measurement and gain-trim procedures."""
