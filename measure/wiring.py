"""Wiring capacitance of the amplifier core's differential nets, side against side."""

import sys

from measure import extracted
from measure.fit import MeasureError
from measure.netlist import whole

CELL = "ota_core"

# Each side is one net, or the pieces that the level above joins into one.
PAIRS = {
    "input": (["vip"], ["vin"]),
    "fold": (["xamp_fold_p"], ["xamp_fold_n"]),
    "output": (["vop", "svop"], ["von", "svon"]),
    "follower": (["xcmfb_fol_p"], ["xcmfb_fol_n"]),
    "divider": (["xcmfb_mid_p"], ["xcmfb_mid_n"]),
    "dda_tail": (["xcmfb_tail_a"], ["xcmfb_tail_b"]),
    "follower_sink": (["xcmfb_fsk_p"], ["xcmfb_fsk_n"]),
}


def net_capacitance(capacitors, pieces):
    """Farads of every capacitor that touches the pieces, less those between two of them."""
    pieces = set(pieces)
    total, touched = 0.0, set()
    for first, second, farads in capacitors:
        ends = {whole(first), whole(second)}
        inside = ends & pieces
        touched |= inside
        if inside and not ends <= pieces:
            total += farads
    if missing := sorted(pieces - touched):
        raise MeasureError(f"no capacitor touches the net {', '.join(missing)}")
    return total


def pair_figures(subcircuit, pairs=PAIRS):
    figures = {}
    for name, (positive, negative) in pairs.items():
        first = 1e15 * net_capacitance(subcircuit.capacitors, positive)
        second = 1e15 * net_capacitance(subcircuit.capacitors, negative)
        mean = (first + second) / 2
        if mean <= 0:
            raise MeasureError(f"the nets of pair {name} have no capacitance")
        figures[f"{name}_p_ff"] = first
        figures[f"{name}_n_ff"] = second
        figures[f"{name}_diff_ff"] = abs(first - second)
        figures[f"{name}_diff_pct"] = 100 * abs(first - second) / mean
    return figures


def main():
    try:
        figures = pair_figures(extracted.from_signoff(CELL))
    except MeasureError as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
