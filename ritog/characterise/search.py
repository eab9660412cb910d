# ==============================================================
# search.py  Pass and fail edge on a grid of indices
# ==============================================================


def edge(test, low, high, guess=None):
    """The index k in [low, high) at which test(k) holds and test(k + 1) fails, for a test that holds up to
    some index and fails above it. test(low) is taken to hold and test(high) to fail, without a run.

    From guess the search steps out by strides that double until it brackets the change, and then bisects,
    so that a guess next to the change costs two runs. Without a guess it bisects from the ends. On a
    test of that shape the answer does not depend on the guess."""
    if guess is not None and high - low > 1:
        at = first(guess, low, high)
        stride = 1
        if test(at):
            low = at
            while high - low > 1:
                at = min(low + stride, high - 1)
                if not test(at):
                    high = at
                    break
                low, stride = at, 2 * stride
        else:
            high = at
            while high - low > 1:
                at = max(high - stride, low + 1)
                if test(at):
                    low = at
                    break
                high, stride = at, 2 * stride
    while high - low > 1:
        middle = (low + high) // 2
        if test(middle):
            low = middle
        else:
            high = middle
    return low


def first(guess, low, high):
    """The index that edge tests first from guess, inside (low, high)."""
    return min(max(round(guess), low + 1), high - 1)


def remembered(test):
    """test, run at most once for each index."""
    found = {}

    def once(index):
        if index not in found:
            found[index] = test(index)
        return found[index]

    return once
