"""Search for the first point of a rising sequence at which a yes-or-no test passes."""


def first_passing(count, test, guess=None, guesses=2):
    """Bracket (low, high) of the first passing index among count points, the test being
    monotonic: low fails or is -1, high passes or is count, and high = low + 1.

    Without a guess the indices are bisected, from the middle down to 0 and up to count - 1.
    guess() may name the index it expects to pass first; it is asked before each of the first
    `guesses` tests, and its index and the one below it are tried before the bisection.
    """
    if count < 1:
        raise ValueError("a search needs at least one point")
    low, high = -1, count
    asked = 0
    while high - low > 1:
        index = guess() if guess is not None and asked < guesses else None
        if index is not None:
            index = min(max(index, low + 1), high - 1)
        else:
            first, last = max(low, 0), min(high, count - 1)
            if last - first >= 2:
                index = (first + last) // 2
            elif low < first:
                index = first
            else:
                index = last
        if test(index):
            high = index
        else:
            low = index
        asked += 1
    return low, high
