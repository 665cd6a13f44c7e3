"""Supply, ground and pin directions, from how the ports connect to the FETs.

Power is the port the p-FET bulks tie to, ground the port of the n-FET bulks. A port that reaches only
gates is an input; a port on a channel (drain or source) is an output.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

from .network import Network, RecognitionError


@dataclass(frozen=True)
class Pins:
    power: str
    ground: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]

    def direction(self, pin: str) -> str:
        return "input" if pin in self.inputs else "output" if pin in self.outputs else "supply"


def _bulk_port(net: Network, polarity: str) -> str:
    bulks = Counter(f.bulk for f in net.fets if f.polarity == polarity)
    if not bulks:
        raise RecognitionError(f"{net.cell}: no {polarity}-FET, so no {'power' if polarity == 'p' else 'ground'}")
    port, _ = bulks.most_common(1)[0]
    if port not in net.ports:
        raise RecognitionError(f"{net.cell}: {polarity}-FET bulks tie to internal net {port}, not to a port")
    return port


def find_pins(net: Network) -> Pins:
    power, ground = _bulk_port(net, "p"), _bulk_port(net, "n")
    if power == ground:
        raise RecognitionError(f"{net.cell}: n- and p-FET bulks tie to the same port {power}")
    channel, gates = net.channel_nets(), net.gate_nets()
    inputs, outputs = [], []
    for p in net.ports:
        if p in (power, ground):
            continue
        if p in channel:
            outputs.append(p)
        elif p in gates:
            inputs.append(p)
        else:
            raise RecognitionError(f"{net.cell}: port {p} connects to no transistor")
    if not outputs:
        raise RecognitionError(f"{net.cell}: no port is driven by a transistor channel, so no output")
    return Pins(power, ground, tuple(inputs), tuple(outputs))
