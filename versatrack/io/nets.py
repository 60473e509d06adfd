"""Nets as a reader builds them: a union-find of the things it joins (the nodes of a SPICE
netlist's conducting elements, the touching shapes of a layout).  `find` gives each thing's
net, `union` joins two; a thing never named is a net of its own."""


class Nets:
    def __init__(self, things=()):
        self.parent = {}
        for t in things:
            self.find(t)

    def find(self, x):
        p = self.parent
        p.setdefault(x, x)
        while p[x] != x:
            p[x] = p[p[x]]
            x = p[x]
        return x

    def union(self, a, b):
        self.parent[self.find(a)] = self.find(b)
