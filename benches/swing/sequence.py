"""Input sequences that make every change between the input vectors once.

The vectors of n inputs are the vertices of a complete directed graph, and
each change from one vector to another is an edge. The graph is balanced, so
Hierholzer's walk from vector 0, always taking the lowest unused successor,
gives one fixed Eulerian circuit that starts and ends at vector 0.
"""


def circuit(count):
    """Vertices 0 to count-1 in walk order, count * (count - 1) + 1 of them."""
    if count < 2:
        raise ValueError(f"a walk over {count} vector(s) has no change to make")
    unused = {vertex: [other for other in range(count) if other != vertex] for vertex in range(count)}
    stack, walk = [0], []
    while stack:
        vertex = stack[-1]
        if unused[vertex]:
            stack.append(unused[vertex].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def vector(inputs, vertex):
    """The bits of a vertex by input, the first input the most significant."""
    width = len(inputs)
    return {pin: (vertex >> (width - 1 - place)) & 1 for place, pin in enumerate(inputs)}


def vectors(inputs):
    """The walk over every vector of these inputs, as one dict a step."""
    return [vector(inputs, vertex) for vertex in circuit(2 ** len(inputs))]
