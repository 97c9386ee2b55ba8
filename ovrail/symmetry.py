"""Branch net map"""

from dataclasses import dataclass

from .cdl import SchematicError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
TIES = ("VPWR", "VGND")


class SymmetryError(SchematicError):
    """A false branch that is not the image of the true branch."""


def twin_name(name):
    """The counterpart of a device or internal net in the other branch."""
    for ours, theirs in (("_f", "_t"), ("_t", "_f")):
        if name.endswith(ours):
            return name[: -len(ours)] + theirs
    return name


@dataclass
class NetMap:
    """The map that takes the true branch onto the false branch and back."""

    cell: str
    nets: dict

    def __call__(self, net):
        return self.nets[net]

    def swapped(self, net):
        return self.nets[net] != net


def read_map(circuit):
    """The net map of a cell from its *.SYMMETRY pairs, its _t/_f nets and its supplies."""
    where = circuit.path or circuit.name
    if not circuit.symmetry:
        raise SymmetryError(f"{where}: {circuit.name} has no *.SYMMETRY line, so its branches have no net map")

    nets = {supply: supply for supply in SUPPLIES}
    known = circuit.nets()
    for left, right, line in circuit.symmetry:
        for net in (left, right):
            if net in SUPPLIES:
                raise SymmetryError(f"{where}:{line}: {net} is a supply, which maps to itself")
            if net not in known:
                raise SymmetryError(f"{where}:{line}: {net} is no net of {circuit.name}")
            if net in nets:
                raise SymmetryError(f"{where}:{line}: {net} is mapped twice")
        if (left in circuit.ports) != (right in circuit.ports):
            raise SymmetryError(f"{where}:{line}: {left}:{right} pairs a port with an internal net")
        nets[left] = right
        nets[right] = left

    # Internal nets pair by their _t and _f suffixes
    for net in sorted(known - set(nets)):
        if net in circuit.ports:
            raise SymmetryError(f"{where}: port {net} has no image in the *.SYMMETRY line")
        twin = twin_name(net)
        if twin == net or twin not in known:
            raise SymmetryError(f"{where}: internal net {net} has no image (no {twin} and no *.SYMMETRY pair)")
        nets[net] = twin
    return NetMap(circuit.name, nets)


def is_tie(net):
    return net in TIES


def check_branches(circuit, netmap):
    """Each false-branch device is the mapped true-branch device, size for size.

    Returns [(true device, false device)]. Only a gate tied to a supply may
    differ between the two, and only to the other supply, unless the schematic
    names the device in a *.ASYMMETRIC line.
    """
    where = circuit.path or circuit.name
    free = {name for name, _ in circuit.asymmetric}
    for name, line in circuit.asymmetric:
        if f"{name}_t" not in circuit.devices or f"{name}_f" not in circuit.devices:
            raise SymmetryError(f"{where}:{line}: *.ASYMMETRIC names {name}, which has no {name}_t and {name}_f")
    pairs = []
    for device in circuit.devices.values():
        if device.branch is None:
            raise SymmetryError(f"{where}:{device.line}: device {device.name} belongs to no branch (_t or _f)")
        twin = circuit.devices.get(twin_name(device.name))
        if twin is None:
            raise SymmetryError(f"{where}:{device.line}: device {device.name} has no counterpart "
                                f"{twin_name(device.name)} in the other branch")
        if device.branch == "t":
            pairs.append((device, twin))

    for true, false in pairs:
        name = f"{where}:{false.line}: device {false.name}"
        if true.model != false.model:
            raise SymmetryError(f"{name} is {false.model}, its counterpart {true.name} {true.model}")
        for key in ("w", "l", "nf"):
            if abs(getattr(true, key) - getattr(false, key)) > 1e-9:
                raise SymmetryError(f"{name} has {key.upper()} {getattr(false, key)}, "
                                    f"its counterpart {true.name} {getattr(true, key)}")
        ends = {netmap(true.drain), netmap(true.source)}
        if ends != {false.drain, false.source}:
            raise SymmetryError(f"{name} joins {sorted({false.drain, false.source})}, "
                                f"the image of {true.name} joins {sorted(ends)}")
        if netmap(true.body) != false.body:
            raise SymmetryError(f"{name} has body {false.body}, the image of {true.name} has {netmap(true.body)}")
        gate = netmap(true.gate)
        if true.name[:-2] in free:
            continue
        if gate != false.gate and not (is_tie(gate) and is_tie(false.gate)):
            raise SymmetryError(f"{name} has gate {false.gate}, the image of {true.name} has {gate}")
    return pairs


def unmatched_nets(circuit, netmap, pairs):
    """Nets on the gates of asymmetric devices and their images, which route as they are."""
    free = {name for name, _ in circuit.asymmetric}
    nets = set()
    for true, false in pairs:
        if true.name[:-2] in free:
            nets.update((true.gate, false.gate, netmap(true.gate), netmap(false.gate)))
    return {net for net in nets if not is_tie(net)}
