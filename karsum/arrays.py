"""Common-centroid patterns of capacitor arrays."""

import math
from fractions import Fraction


class PatternError(ValueError):
    pass


def choose_grid(count):
    # Odd rows and columns, few spare cells, about as wide as tall in um
    best = None
    for rows in range(1, count + 1, 2):
        columns = math.ceil(count / rows)
        columns += 1 - columns % 2
        if columns < rows:
            break
        cost = (rows * columns - count + 0.5 * abs(columns - 2.3 * rows), rows)
        if best is None or cost < best[0]:
            best = (cost, rows, columns)
    return best[1], best[2]


def fill_pattern(cells, groups, rows, columns, ratio=1.0):
    """Give each group mirrored pairs of cells, and odd groups the cells nearest the centre.

    cells must be symmetric through the grid's centre. Odd groups are paired smallest first,
    so that each extra unit is mirrored by its partner's; with an odd number of odd groups the
    smallest takes the centre cell. ratio is the row pitch over the column pitch.
    """
    counts = dict(groups)
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def steps(cell):
        return abs(cell[0] - centre[0]) + abs(cell[1] - centre[1])

    def distance(cell):
        return math.hypot((cell[0] - centre[0]) * ratio, cell[1] - centre[1])

    cells = sorted(set(cells))
    if any(mirror(cell) not in cells for cell in cells):
        raise PatternError("the cells are not symmetric through the centre")
    pattern = {}

    # Place odd groups
    odd = sorted((name for name in counts if counts[name] % 2), key=lambda n: (counts[n], n))
    if len(odd) % 2:
        middle = (rows // 2, columns // 2)
        if rows % 2 == 0 or columns % 2 == 0 or middle not in cells:
            raise PatternError("%d odd groups need the centre cell, which these cells lack" % len(odd))
        pattern[middle] = odd.pop(0)
    near = [cell for cell in sorted(cells, key=lambda cell: (distance(cell), cell))
            if cell < mirror(cell)]
    for first, second in zip(odd[::2], odd[1::2]):
        cell = near.pop(0)
        pattern[cell] = first
        pattern[mirror(cell)] = second
    remaining = {name: count - sum(1 for value in pattern.values() if value == name)
                 for name, count in counts.items()}

    # Leave the corners spare
    half = [cell for cell in cells if cell not in pattern and cell < mirror(cell)]
    wanted = {name: count // 2 for name, count in remaining.items() if count}
    spare = len(half) - sum(wanted.values())
    if spare < 0:
        raise PatternError("no common-centroid pattern fits %d x %d cells" % (rows, columns))
    corners = sorted(half, key=lambda cell: -steps(cell))
    for cell in corners[:spare]:
        half.remove(cell)

    # Put small groups nearest the centre and spread the rest
    given = {name: 0 for name in wanted}
    nearest = sorted(half, key=lambda cell: (steps(cell), cell))
    for name in sorted((n for n in wanted if wanted[n] <= 2 < len(half)), key=lambda n: (wanted[n], n)):
        for cell in nearest[:wanted[name]]:
            pattern[cell] = pattern[mirror(cell)] = name
            half.remove(cell)
            nearest.remove(cell)
        given[name] = wanted[name]
    for cell in half:
        name = max((n for n in wanted if given[n] < wanted[n]),
                   key=lambda n: ((wanted[n] - given[n]) / wanted[n], n))
        given[name] += 1
        pattern[cell] = pattern[mirror(cell)] = name
    return pattern


def centroid_pattern(groups, rows, columns):
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    return fill_pattern(cells, groups, rows, columns)


def middle_net(groups_by_net):
    """The net with fewer units, which takes the middle columns of a split array, and the other net."""
    if len(groups_by_net) != 2:
        raise PatternError("a split array holds two top-plate nets, not %d" % len(groups_by_net))
    inner, outer = sorted(groups_by_net, key=lambda net: (sum(count for _, count in groups_by_net[net]), net))
    return inner, outer


def free_pattern(cells, groups, rows, columns, ratio=1.0):
    """Fill a block of mirrored cells that holds one or two cells more than its units, leaving those free.

    The block is filled in mirrored pairs as if some groups held the spare cells too: the smallest odd
    group takes one free cell, the two smallest odd groups one each of two, and the smallest group both
    when no group is odd; two free cells beside a single odd group are refused. Each padded
    group's cells nearest the centre are freed. Units of groups of two or more are then swapped while
    the worst centroid offset, in pitches along either axis, falls, and no swap adds a group to a row,
    so that no row needs more bottom-plate lines than the mirrored fill gave it.
    """
    counts = dict(groups)
    free = len(cells) - sum(counts.values())
    if free not in (1, 2) or not counts:
        raise PatternError("a block with free cells needs one or two cells more than its units")
    odd = sorted((name for name in counts if counts[name] % 2), key=lambda n: (counts[n], n))
    padding = {}
    if free == 1:
        if not odd:
            raise PatternError("one free cell needs an odd count of units")
        padding[odd[0]] = 1
    elif len(odd) >= 2:
        padding = {odd[0]: 1, odd[1]: 1}
    elif not odd:
        padding[min(counts, key=lambda n: (counts[n], n))] = 2
    else:
        raise PatternError("two free cells need an even count of units")
    padded = {name: count + padding.get(name, 0) for name, count in counts.items()}
    pattern = fill_pattern(cells, list(padded.items()), rows, columns, ratio)

    # Free each padded group's cells nearest the centre
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    for name, extra in sorted(padding.items()):
        own = sorted((cell for cell in cells if pattern.get(cell) == name),
                     key=lambda cell: (abs(cell[0] - middle[0]) + abs(cell[1] - middle[1]), cell))
        for cell in own[:extra]:
            del pattern[cell]

    # Sum each group's offsets from the centre, in half pitches
    sums = {name: [0, 0] for name in counts}
    for (row, column), name in pattern.items():
        sums[name][0] += 2 * row - rows + 1
        sums[name][1] += 2 * column - columns + 1

    def score(sums):
        offsets = [(Fraction(abs(row), counts[name]), Fraction(abs(column), counts[name]))
                   for name, (row, column) in sums.items() if counts[name] > 1]
        worst = max((max(offset) for offset in offsets), default=0)
        return worst, sum(row * row + column * column for row, column in offsets)

    def row_groups(row, changed=None, group=None):
        return {group if cell == changed else name for cell, name in pattern.items() if cell[0] == row}

    # Swap units while the worst centroid improves
    allowed = {row: len(row_groups(row)) for row in range(rows)}
    movable = sorted(cell for cell, name in pattern.items() if counts[name] > 1)
    current = score(sums)
    while True:
        best = None
        for index, first in enumerate(movable):
            for second in movable[index + 1:]:
                a, b = pattern[first], pattern[second]
                if a == b:
                    continue
                step = (2 * (second[0] - first[0]), 2 * (second[1] - first[1]))
                trial = dict(sums)
                trial[a] = [sums[a][0] + step[0], sums[a][1] + step[1]]
                trial[b] = [sums[b][0] - step[0], sums[b][1] - step[1]]
                value = score(trial)
                if value >= current or (best is not None and value >= best[0]):
                    continue
                if first[0] != second[0] and (len(row_groups(first[0], first, b)) > allowed[first[0]]
                                              or len(row_groups(second[0], second, a)) > allowed[second[0]]):
                    continue
                best = (value, first, second, trial)
        if best is None:
            return pattern
        current, first, second, sums = best
        pattern[first], pattern[second] = pattern[second], pattern[first]


def split_pattern(first, second, ratio=1.0):
    """Two top-plate nets in one grid: the net with fewer units in the middle columns, the other on both sides.

    first and second are lists of (group, units), and a tie keeps their order. Returns rows, columns,
    the middle columns and the pattern of (row, column) to group. The grid with the fewest cells, dummy
    ring included, wins, then the one with fewer free middle cells, then the one nearest square in um.
    Spare cells of the outer net must lie in the first or last column, where the dummy ring beside them
    ties them to vss. A middle block may leave one cell free beside an odd count, or two.
    """
    inner, outer = sorted((first, second), key=lambda groups: sum(count for _, count in groups))
    inner_units = sum(count for _, count in inner)
    outer_units = sum(count for _, count in outer)
    if not inner_units or not outer_units:
        raise PatternError("both top-plate nets need units")
    best = None
    for rows in range(1, inner_units + outer_units + 1, 2):
        inner_columns = math.ceil(inner_units / rows)
        side = math.ceil(math.ceil(outer_units / rows) / 2)
        columns = inner_columns + 2 * side
        first = side
        inner_cells = [(r, c) for r in range(rows) for c in range(first, first + inner_columns)]
        outer_cells = [(r, c) for r in range(rows) for c in range(columns) if not first <= c < first + inner_columns]
        free = len(inner_cells) - inner_units
        try:
            if free == 1 and inner_units % 2 or free == 2:
                pattern = free_pattern(inner_cells, inner, rows, columns, ratio)
            else:
                free = 0
                pattern = fill_pattern(inner_cells, inner, rows, columns, ratio)
            pattern.update(fill_pattern(outer_cells, outer, rows, columns, ratio))
        except PatternError:
            continue
        spare = [cell for cell in inner_cells + outer_cells if cell not in pattern]
        if sum(1 for _, column in spare if column not in (0, columns - 1)) > free:
            continue
        cost = ((rows + 2) * (columns + 2), free, abs(columns - rows * ratio), rows)
        if best is None or cost < best[0]:
            best = (cost, rows, columns, list(range(first, first + inner_columns)), pattern)
    if best is None:
        raise PatternError("no grid holds %d and %d units in mirrored pairs" % (inner_units, outer_units))
    return best[1:]
