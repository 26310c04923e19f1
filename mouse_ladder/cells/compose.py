# ----------------------------------------------------------------------------
# compose.py  converter cells as blocks of primitive instances
# ----------------------------------------------------------------------------

import dataclasses

from ..flow.xschem import Element


@dataclasses.dataclass(frozen=True)
class Block:
    name: str          # instance name inside the cell
    module: object     # primitive generator
    params: object     # the generator's Params
    nets: tuple        # (primitive port, cell net) for every port of the primitive

    def net(self, port):
        return dict(self.nets)[port]


def check_blocks(blocks):
    """Every port of every block mapped once, and block names unique."""
    names = [block.name for block in blocks]
    if len(set(names)) != len(names):
        raise ValueError(f"two blocks share a name: {names}")
    for block in blocks:
        given = getattr(block.module, "ports", None)
        ports = [port for port, _ in (given(block.params) if given else block.module.PORTS)]
        mapped = [port for port, _ in block.nets]
        if sorted(ports) != sorted(mapped):
            raise ValueError(f"block {block.name} maps {mapped}, and its primitive has {ports}")


def renamed(element, prefix, nets):
    """A primitive's element under the cell's net names, its inner nets prefixed."""
    pins = tuple((pin, x, y, nets.get(net, f"{prefix}_{net}".upper())) for pin, x, y, net in element.pins)
    name = f"{element.name[0]}{prefix.upper()}_{element.name[1:]}"
    attributes = tuple((key, name if key == "name" else value) for key, value in element.attributes)
    return Element(name, element.symbol, pins, attributes)


def elements(blocks):
    """The devices of every block, checked by its own generator, under the cell's nets."""
    check_blocks(blocks)
    found = []
    for block in blocks:
        _, devices = block.module.schematic(block.params)
        found += [renamed(device, block.name, dict(block.nets)) for device in devices]
    return found


def schematic(ports, blocks):
    """Ports and devices of a cell, written from its primitives' own schematics."""
    from ..flow.xschem import Port

    return [Port(name, direction) for name, direction in ports], elements(blocks)
