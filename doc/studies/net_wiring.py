"""Wiring capacitance of each net of an extracted comparator, with the NET__* pieces of a net summed.

Usage: net_wiring.py [EXTRACTED]   (default: run signoff extract and read build/extracted/comparator.spice)
"""

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import study
from wiring_removed import CONFIG, EXTRACTED, capacitor, cards


def net(piece: str) -> str:
    return re.sub(r"__.*$", "", piece).lower()


def wiring(text: str) -> tuple[Counter, float]:
    """Capacitance on each net in farads, and the total of every capacitor. A capacitor between two nets counts
    on both, and one between two pieces of the same net counts once."""
    per_net, total = Counter(), 0.0
    for card in cards(text):
        element = capacitor(card)
        if element is None:
            continue
        first, second, value = element
        total += value
        for name in {net(first), net(second)}:
            per_net[name] += value
    return per_net, total


def main() -> int:
    if len(sys.argv) > 1:
        extracted = Path(sys.argv[1])
    else:
        study.require(study.LAYOUT)
        done = subprocess.run(["signoff", "extract", CONFIG], cwd=study.ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0:
            print(f"signoff extract failed (exit {done.returncode}):\n{done.stdout}", file=sys.stderr)
            return 1
        extracted = EXTRACTED
    try:
        text = extracted.read_text()
    except OSError as error:
        print(f"cannot read {extracted}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        per_net, total = wiring(text)
    except ValueError as error:
        print(f"{extracted}: {error}", file=sys.stderr)
        return 1
    if not per_net:
        print(f"{extracted} holds no capacitor", file=sys.stderr)
        return 1

    print("| net | wiring (fF) |")
    print("|---|---|")
    for name, value in sorted(per_net.items(), key=lambda item: -item[1]):
        print(f"| {name} | {value * 1e15:.2f} |")
    print(f"| all wiring | {total * 1e15:.2f} |")
    return 0


if __name__ == "__main__":
    study.main(main)
