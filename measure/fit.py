"""Distance of converter codes from their best-fit straight line."""

import math


class MeasureError(Exception):
    pass


def best_fit_error(inputs, codes):
    """Largest absolute distance, in codes (LSB), of each code from the least-squares line through all."""
    if len(inputs) != len(codes):
        raise MeasureError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3:
        raise MeasureError(f"a line through {len(inputs)} points says nothing")
    values = [float(v) for v in (*inputs, *codes)]
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("an input or a code is not a finite number")
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise MeasureError("all inputs are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    if slope == 0:
        raise MeasureError("the codes do not follow the input at all")
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(inputs, codes))
