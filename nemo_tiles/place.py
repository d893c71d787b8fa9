"""Rows of unit fingers in common-centroid patterns, with dummies at every row end."""

from dataclasses import dataclass

DUMMY = "X"


class PlaceError(ValueError):
    pass


def centroid_rows(fingers_per_row):
    """Two rows of single fingers, A and B, that share one centroid and map onto each other
    under a half turn about the array's centre with A and B exchanged."""
    if fingers_per_row < 2 or fingers_per_row % 2:
        raise PlaceError(f"fingers: {fingers_per_row} fingers of each side in a row cannot form ABBA; "
                         "an even count of at least 2 is needed")
    first = list("ABBA" * (fingers_per_row // 2))
    second = [swap(letter) for letter in reversed(first)]
    return first, second


def swap(letter):
    return {"A": "B", "B": "A"}.get(letter, letter)


def centroid(letters, letter):
    positions = [index for index, value in enumerate(letters) if value == letter]
    return sum(positions) / len(positions)


def with_dummies(letters):
    return [DUMMY] + list(letters) + [DUMMY]


@dataclass
class RowNets:
    gates: list        # net of each finger's gate
    diffusions: list   # net of each diffusion strip, one more than the fingers
    letters: list


def row_nets(letters, drain, gate, source):
    """Nets of a row of fingers that share diffusion: a strip between two fingers of one side is
    that side's drain, a strip between the two sides is the common source. A dummy at a row end
    takes the net of the strip that it shares, on all its terminals."""
    count = len(letters)
    roles = [None] * (count + 1)
    for index in range(1, count):
        left, right = letters[index - 1], letters[index]
        if DUMMY in (left, right):
            continue
        roles[index] = ("D", left) if left == right else ("S", None)
    for index in range(1, count):
        if roles[index] is not None:
            continue
        neighbour = roles[index + 1] if index + 1 < count and roles[index + 1] else roles[index - 1]
        if neighbour is None:
            raise PlaceError("pattern: a row needs at least two fingers between its dummies")
        side = letters[index] if letters[index] != DUMMY else letters[index - 1]
        roles[index] = ("S", None) if neighbour[0] == "D" else ("D", side)
    for index in range(1, count - 1):
        if roles[index][0] == roles[index + 1][0]:
            raise PlaceError(f"pattern: {''.join(letters)} puts two sides on one drain strip")
    roles[0], roles[count] = roles[1], roles[count - 1]
    diffusions = [source if role[0] == "S" else drain[role[1]] for role in roles]
    gates = []
    for index, letter in enumerate(letters):
        if letter == DUMMY:
            gates.append(diffusions[1] if index == 0 else diffusions[count - 1])
        else:
            gates.append(gate[letter])
    return RowNets(gates, diffusions, list(letters))


def interleaved(counts):
    """A row of groups with each leg spread evenly along it: legs with fewest groups choose first,
    each group taking the free slot nearest its even share, and the row's centre on a tie."""
    total = sum(counts.values())
    slots = [None] * total
    centre = (total - 1) / 2
    for leg in sorted(counts, key=lambda leg: counts[leg]):
        count = counts[leg]
        for index in range(count):
            ideal = (index + 0.5) * total / count - 0.5
            free = [slot for slot in range(total) if slots[slot] is None]
            best = min(free, key=lambda slot: (abs(slot - ideal), abs(slot - centre), slot))
            slots[best] = leg
    return slots


def grouped_row_nets(groups, gate, source):
    """Nets of a row of two-finger groups, each pair of fingers around its own leg's drain strip
    and every other strip the common source, with a dummy at each end tied to the source.
    The legs' names are their drain nets."""
    letters = with_dummies(leg for group in groups for leg in (group, group))
    diffusions = [source, source]
    for group in groups:
        diffusions += [group, source]
    diffusions.append(source)
    gates = [source if letter == DUMMY else gate for letter in letters]
    return RowNets(gates, diffusions, letters)
