from bafra.model.loop import CIRCUIT_DELAY, FREF, Filter, Loop, crossover, open_loop

__all__ = ["CIRCUIT_DELAY", "FREF", "Filter", "Loop", "crossover", "open_loop"]
