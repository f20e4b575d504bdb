from bafra.model.loop import FREF, Filter, Loop, continuous_crossover, crossover, open_loop

__all__ = ["FREF", "Filter", "Loop", "continuous_crossover", "crossover", "open_loop"]
