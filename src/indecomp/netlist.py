"""The SPICE subcircuit of a block."""

from __future__ import annotations

from pathlib import Path

from .comparator import PORTS, Comparator


def card(instance) -> str:
    device = instance.device
    nets = f"{instance.drain} {instance.gate} {instance.source} {instance.body}"
    return f"X{instance.name} {nets} {device.model} w={device.w_um:g}u l={device.l_um:g}u ng={device.ng}"


def subcircuit(design: Comparator, source: str = "") -> str:
    lines = [f"* {design.cell}: written by indecomp.netlist{' from ' + source if source else ''}, do not edit",
             f".subckt {design.cell} {' '.join(PORTS)}"]
    lines += [card(instance) for instance in design.instances()]
    lines += [f".ends {design.cell}", ""]
    return "\n".join(lines)


def write_atomic(path: Path, text: str) -> None:
    """Write through a temporary file, so that a failed build leaves the old view whole."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
