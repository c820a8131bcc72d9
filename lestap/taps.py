"""Floating-tap settling bench: the taps deck at the corner, in this bench's own run folder."""

from lestap.params import ParamsBench
from lestap.spice import Folder, measured

FIGURES = [f"settled_k{position}_{parity}_pct" for position in range(2, 6) for parity in ("even", "odd")]
FIGURES += ["min_settled_pct", "wrong_bits"]


def main():
    log = ParamsBench(Folder.from_environment()).taps()
    for name in FIGURES:
        print(f"{name} = {measured(log, name):g}")


if __name__ == "__main__":
    main()
