"""IMPROX measurements: fits, trim search, noise integration, error budget and the
ngspice session used by the command benches."""
