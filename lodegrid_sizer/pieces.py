"""Pieces of the nets of a netlist extracted with wire resistance.

With parasitics "rc", Magic cuts a net into pieces joined by resistors. The net
keeps its own node, NET, and every other piece is named NET__SUFFIX, so a device
terminal sits on a piece of its net and not on the net itself. A reader takes
each piece back to its net, after checking that the piece is one: that the net
has a node of its own and that resistors join the two. A netlist extracted with
capacitance only has no pieces, and every node is its own net.
"""

SEPARATOR = "__"


class PieceError(ValueError):
    """A node that is named as a piece of a net but does not belong to it."""


def name_of(node):
    """The net that a node's name claims: NET for NET__SUFFIX, the node itself otherwise."""
    net, separator, suffix = node.partition(SEPARATOR)
    if separator and (not net or not suffix):
        raise PieceError(f"node {node} is neither a net nor a piece NET{SEPARATOR}SUFFIX")
    return net


class Wiring:
    """The resistors of one subcircuit body, which take every piece to its net."""

    def __init__(self, nodes, resistors):
        """nodes: every node of the body, ports included; resistors: (node, node) pairs."""
        self.parent = {}
        self.nets = set()
        for node in nodes:
            self.parent.setdefault(node, node)
            if name_of(node) == node:
                self.nets.add(node)
        for a, b in resistors:
            self.parent.setdefault(a, a)
            self.parent.setdefault(b, b)
            self.parent[self.root(a)] = self.root(b)

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def net(self, node):
        """The net of a node; a piece must be joined by resistors to its net's own node."""
        if node not in self.parent:
            raise PieceError(f"node {node} is not in the subcircuit")
        net = name_of(node)
        if net == node:
            return node
        if net not in self.nets:
            raise PieceError(f"piece {node} belongs to no net: there is no node {net}")
        if self.root(node) != self.root(net):
            raise PieceError(f"piece {node} is not joined by resistors to net {net}")
        return net
