"""gm/ID tables of the 5 V devices: sweeps, table files, lookups and plots."""
